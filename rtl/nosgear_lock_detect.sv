// Lock and loss-of-lock detection over blocks of reference cycles, and the gear shift.
module nosgear_lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       early,
  input  logic       rail,
  input  logic [7:0] edge_count,

  input  logic [7:0] lock_window,
  input  logic [7:0] run_max,
  input  logic [7:0] run_max_track,
  input  logic [7:0] loss_blocks,
  input  logic [7:0] shift_delay,
  input  logic       shift_disable,

  output logic       lock,
  output logic       gear,         // 1 = tracking
  output logic       block_end,
  output logic       block_pass,
  output logic       slip          // a divided edge gained or lost in this block so far
);

  logic [7:0] cycles;
  logic [1:0] sync_wait;    // edges until the count was sampled after the clear
  logic [7:0] mark;
  logic [7:0] run_length;
  logic       last_early;
  logic       run_failed;
  logic       rail_seen;
  logic [7:0] failed_blocks;
  logic [7:0] shift_count;

  logic [7:0] run_next;
  logic       run_failed_next;
  logic       rail_seen_next;
  logic [7:0] block_edges;
  logic [7:0] run_limit;
  logic [7:0] failed_next;
  logic       lock_next;

  // BLOCK CHECKS
  // Each gear is judged by its own run limit: the tracking gear's small proportional step
  // lets an ordinary excursion hold one sign for longer than the wide gear's limit. Before
  // lock the tracking gear, which only shift_disable holds there, is judged by its limit
  // capped at half the block less one. A slipping loop gains or loses an edge within a block
  // when it slips faster than once a block, which the exact count fails, and otherwise holds
  // one sign for half a beat, more than half a block, between its slips.
  logic [7:0] half_block;
  logic [7:0] track_limit;

  assign half_block      = (lock_window >> 1) - 8'd1;
  assign track_limit     = (lock || run_max_track <= half_block) ? run_max_track : half_block;
  assign run_limit       = gear ? track_limit : run_max;
  assign run_next        = (early == last_early && run_length != 8'hff) ? run_length + 8'd1 : 8'd1;
  assign run_failed_next = run_failed | (run_next > run_limit);
  assign rail_seen_next  = rail_seen | rail;
  assign block_edges     = edge_count - mark;
  assign block_end       = (sync_wait == 2'd0) && (cycles + 8'd1 >= lock_window);
  assign slip            = (sync_wait == 2'd0) && (block_edges != cycles + 8'd1);
  assign block_pass      = (block_edges == lock_window) && !run_failed_next && !rail_seen_next;
  assign failed_next     = (failed_blocks == 8'hff) ? failed_blocks : failed_blocks + 8'd1;

  always_comb begin
    lock_next = lock;
    if (block_end) begin
      if (block_pass)
        lock_next = 1'b1;
      else if (failed_next >= loss_blocks)
        lock_next = 1'b0;
    end
  end

  // BLOCKS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycles        <= 8'd0;
      sync_wait     <= 2'd2;
      mark          <= 8'd0;
      run_length    <= 8'd0;
      last_early    <= 1'b0;
      run_failed    <= 1'b0;
      rail_seen     <= 1'b0;
      failed_blocks <= 8'd0;
      lock          <= 1'b0;
    end else if (clear) begin
      cycles        <= 8'd0;
      sync_wait     <= 2'd2;
      mark          <= edge_count;
      run_length    <= 8'd0;
      last_early    <= early;
      run_failed    <= 1'b0;
      rail_seen     <= 1'b0;
      failed_blocks <= 8'd0;
      lock          <= 1'b0;
    end else begin
      run_length <= run_next;
      last_early <= early;
      lock       <= lock_next;

      // The count at a rising edge was sampled on the falling edge 1.5 cycles earlier, so
      // at a clear it may still hold edges from before it (a held ring, the old level, or
      // a ring that ran ahead of the first reference edge). The first block counts from a
      // mark taken on the second edge after the clear. Its run and rail checks start at
      // the clear, so no decision goes unjudged.
      if (sync_wait != 2'd0) begin
        sync_wait  <= sync_wait - 2'd1;
        mark       <= edge_count;
        run_failed <= run_failed_next;
        rail_seen  <= rail_seen_next;
      end else if (block_end) begin
        cycles        <= 8'd0;
        mark          <= edge_count;
        run_failed    <= 1'b0;
        rail_seen     <= 1'b0;
        failed_blocks <= block_pass ? 8'd0 : failed_next;
      end else begin
        cycles     <= cycles + 8'd1;
        run_failed <= run_failed_next;
        rail_seen  <= rail_seen_next;
      end
    end
  end

  // GEAR SHIFT
  // Loss of lock drops to the wide gear on the same edge that clears lock.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gear        <= 1'b0;
      shift_count <= 8'd0;
    end else if (clear || shift_disable || !lock_next) begin
      gear        <= shift_disable;
      shift_count <= 8'd0;
    end else if (lock && !gear) begin
      shift_count <= shift_count + 8'd1;
      if (shift_count + 8'd1 >= shift_delay)
        gear <= 1'b1;
    end
  end

endmodule
