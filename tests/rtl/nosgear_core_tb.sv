// Self-checking testbench of the lock-time logic against hand-computed answers.
`timescale 1ps/1ps

module nosgear_core_tb;

  localparam int PERIOD = 4000;

  logic          clk = 1'b0;
  logic          rst_n;
  logic          div = 1'b0;
  logic          early = 1'b0;
  logic          reg_write = 1'b0;
  logic [5:0]    reg_address = '0;
  logic [15:0]   reg_data = '0;
  logic          preset_load = 1'b0;
  logic [5:0]    preset_band = '0;
  logic [11:0]   preset_fine = '0;

  logic [5:0]    band;
  logic [191:0]  fine;
  logic [7:0]    fine_code;
  logic          en;
  logic [3:0]    p;
  logic          ext;
  logic          restart;
  logic          lock;
  logic          gear;
  logic          rail;
  logic          cal_fail;
  logic          reg_error;
  logic [2:0]    state;

  int passed = 0;
  int failed = 0;

  nosgear_core dut (.*);

  // STANDALONE SIGMA-DELTA AND DECODER
  logic [11:0]  probe_level = '0;
  logic [7:0]   probe_code;
  logic [7:0]   probe_code_next;
  logic [7:0]   probe_thermometer_code = '0;
  logic [191:0] probe_fine;

  nosgear_sigma_delta probe_sigma_delta (
    .clk, .rst_n, .level(probe_level), .code(probe_code), .code_next(probe_code_next)
  );

  nosgear_thermometer probe_decoder (.code(probe_thermometer_code), .fine(probe_fine));

  // CLOCKS
  always #(PERIOD / 2) clk = ~clk;

  // Divided edges land 10 ps before or after the reference rising edge in a
  // fixed pseudo-random order, as in lock. drop_edges removes pulses and
  // extra_edges adds one a quarter cycle later.
  int drop_edges = 0;
  int extra_edges = 0;
  logic [7:0] edge_pattern = 8'ha5;

  always @(negedge clk) begin
    edge_pattern = {edge_pattern[6:0], ^(edge_pattern & 8'b1011_1000)};
    #(PERIOD / 2 + (edge_pattern[0] ? 10 : -10));
    if (drop_edges > 0) begin
      drop_edges--;
    end else begin
      div = 1'b1;
      #(PERIOD / 8) div = 1'b0;
    end
    if (extra_edges > 0) begin
      extra_edges--;
      #(PERIOD / 8) div = 1'b1;
      #(PERIOD / 8) div = 1'b0;
    end
  end

  // DETECTOR STAND-IN
  // Pattern mode gives the period-6 limit cycle of a locked loop and changes the
  // decision on the falling edge like the retiming flop. A forced run starts after
  // a late decision and is followed by three late ones, so its length is exact.
  logic pattern_mode = 1'b0;
  int   pattern_phase = 0;
  int   forced_run = 0;
  bit   in_run = 1'b0;

  always @(negedge clk) begin
    if (pattern_mode) begin
      if (forced_run > 0 && pattern_phase == 0)
        in_run = 1'b1;
      if (in_run) begin
        early = 1'b1;
        forced_run--;
        if (forced_run == 0) begin
          in_run = 1'b0;
          pattern_phase = 3;
        end
      end else begin
        early = (pattern_phase < 3);
        pattern_phase = (pattern_phase + 1) % 6;
      end
    end
  end

  // EDGE MONITOR
  int cycle = 0;
  int lock_rise = -1;
  int lock_fall = -1;
  int gear_rise = -1;
  logic lock_last = 1'b0;
  logic gear_last = 1'b0;

  always @(posedge clk) begin
    cycle++;
    #1;
    if (lock && !lock_last) lock_rise = cycle;
    if (!lock && lock_last) lock_fall = cycle;
    if (gear && !gear_last) gear_rise = cycle;
    lock_last = lock;
    gear_last = gear;
  end

  // HELPERS
  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s (t = %0t)", name, $time);
    end
  endtask

  // Checks follow a falling edge by 1 ps so that the combinational level has settled.
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
    #1;
  endtask

  task automatic write_register(input logic [5:0] address, input logic [15:0] data);
    @(negedge clk);
    reg_write   = 1'b1;
    reg_address = address;
    reg_data    = data;
    @(negedge clk);
    reg_write   = 1'b0;
    #1;
  endtask

  // Presets on one edge and leaves the decision for the first filter cycle in place.
  task automatic preset(input logic [5:0] band_code, input logic [11:0] level, input logic first_early);
    @(negedge clk);
    preset_load  = 1'b1;
    preset_band  = band_code;
    preset_fine  = level;
    if (!pattern_mode) early = first_early;
    @(negedge clk);
    preset_load  = 1'b0;
    #1;
  endtask

  task automatic decide(input logic value, input int count);
    early = value;
    cycles(count);
  endtask

  function automatic bit known_outputs();
    return !$isunknown({band, fine, fine_code, en, p, ext, restart, lock, gear, rail});
  endfunction

  int levels[5] = '{1541, 8, 1, 3071, 3072};
  int sum;
  int lock_cycle;
  bit held;

  initial begin
    // RESET
    rst_n = 1'b0;
    #1;
    check(known_outputs(), "outputs defined in reset");
    check(en == 1'b0 && restart == 1'b1, "reset holds ring and divider");
    #(3 * PERIOD) rst_n = 1'b1;
    cycles(1);
    check(en == 1'b0, "reset released on the second edge");
    cycles(2);
    check(known_outputs(), "outputs defined after reset");
    check(en == 1'b1 && restart == 1'b0, "normal running en = 1, restart = 0");
    check(p == 4'd0 && ext == 1'b1, "default N = 16");
    check(lock == 1'b0 && gear == 1'b0, "reset starts unlocked in the wide gear");

    // DIVIDE RATIO
    write_register(6'd0, 16'd12);
    check(p == 4'b0100 && ext == 1'b0, "N = 12");
    write_register(6'd0, 16'd7);
    check(p == 4'b0100 && ext == 1'b0, "N = 7 refused");
    write_register(6'd0, 16'd17);
    check(p == 4'b0100 && ext == 1'b0, "N = 17 refused");
    write_register(6'd0, 16'd15);
    check(p == 4'b0111 && ext == 1'b0, "N = 15");
    write_register(6'd0, 16'd8);
    check(p == 4'b0000 && ext == 1'b0, "N = 8");
    write_register(6'd0, 16'd16);
    check(p == 4'b0000 && ext == 1'b1, "N = 16");
    write_register(6'd1, 16'd15);
    write_register(6'd1, 16'd129);
    check(dut.lock_window == 8'd64, "W of 15 and 129 refused");

    // WIDE GEAR STEP AND RAMP
    preset(6'd20, 12'd1536, 1'b1);
    check(dut.filter.integrator == 393216, "preset integrator 96 LSB");
    check(band == 6'd20 && gear == 1'b0, "preset band and wide gear");
    check(dut.filter.level == 1548, "wide step +0.75 LSB +1/32");
    decide(1'b1, 1);
    check(dut.filter.integrator == 393344, "wide integrator +1/32 LSB");
    decide(1'b1, 31);
    check(dut.filter.integrator == 397312, "wide ramp 32 cycles = 1 LSB");
    check(dut.filter.level == 1564, "wide ramp level 97.75 LSB");
    decide(1'b0, 1);
    check(dut.filter.level == 1539, "wide step down -0.75 LSB");

    // TRACKING GEAR STEP AND RAMP
    write_register(6'd5, 16'd1);
    preset(6'd20, 12'd1536, 1'b1);
    check(gear == 1'b1, "shift_disable holds tracking gear");
    check(dut.filter.level == 1540, "tracking step +0.25 LSB +1/256");
    decide(1'b1, 256);
    check(dut.filter.integrator == 397312, "tracking ramp 256 cycles = 1 LSB");
    check(dut.filter.level == 1556, "tracking ramp level 97.25 LSB");
    decide(1'b0, 1);
    check(dut.filter.level == 1547, "tracking step down -0.25 LSB");
    write_register(6'd5, 16'd0);

    // BAND SCALE
    write_register(6'd18, 16'd32);
    preset(6'd20, 12'd1536, 1'b1);
    check(dut.filter.level == 1561, "band scale 2 doubles KP and KI");
    decide(1'b1, 1);
    check(dut.filter.integrator == 393472, "band scale 2 integrator step");
    preset(6'd8, 12'd1536, 1'b1);
    check(dut.filter.level == 1548, "other band at unity scale");
    write_register(6'd18, 16'd8);
    write_register(6'd5, 16'd1);
    preset(6'd20, 12'd1536, 1'b1);
    decide(1'b1, 1);
    check(dut.filter.integrator == 393224, "scale 1/2 keeps 1/512 LSB in tracking");
    write_register(6'd5, 16'd0);
    write_register(6'd18, 16'd16);

    // BAND HOP AND RAILS
    preset(6'd20, 12'd3071, 1'b1);
    decide(1'b1, 2);
    check(band == 6'd20 && dut.filter.integrator == 786432, "integrator at 192 LSB, no hop");
    check(dut.filter.level == 844, "hop level 52.75 LSB");
    decide(1'b1, 1);
    check(band == 6'd21 && dut.filter.integrator == 213120, "hop up, integrator -140 LSB");
    check(rail == 1'b0, "no rail on a hop");
    preset(6'd20, 12'd0, 1'b0);
    check(dut.filter.level == 2227, "hop down level 139.19 LSB");
    decide(1'b0, 1);
    check(band == 6'd19 && dut.filter.integrator == 573312, "hop down, integrator +140 LSB");
    write_register(6'd10, 16'd100);
    preset(6'd20, 12'd3072, 1'b1);
    decide(1'b1, 1);
    check(band == 6'd21 && dut.filter.integrator == 376960, "hop by a band step of 100 LSB");
    write_register(6'd10, 16'd140);
    preset(6'd63, 12'd3072, 1'b1);
    decide(1'b1, 1);
    check(band == 6'd63 && dut.filter.integrator == 786432 && rail, "top rail at band 63");
    check(fine_code == 8'd192 && &fine, "fine code held at 192");
    decide(1'b0, 1);
    check(!rail, "rail clears on a late decision");
    preset(6'd0, 12'd0, 1'b0);
    decide(1'b0, 1);
    check(band == 6'd0 && dut.filter.integrator == 0 && rail, "bottom rail at band 0");
    check(fine_code == 8'd0 && fine == '0, "fine code held at 0");

    // SIGMA-DELTA AVERAGE
    begin
      foreach (levels[i]) begin
        @(negedge clk) probe_level = levels[i];
        sum = 0;
        held = 1'b1;
        repeat (16) begin
          @(negedge clk);
          sum += probe_code;
          held &= (probe_code == levels[i] / 16 || probe_code == levels[i] / 16 + 1);
        end
        check(sum == levels[i], $sformatf("sigma-delta average of %0d/16 over 16 cycles", levels[i]));
        check(held, $sformatf("sigma-delta codes next to %0d/16", levels[i]));
      end
    end

    // DECODER
    probe_thermometer_code = 8'd0;
    #1 check(probe_fine == '0, "decoder 0");
    probe_thermometer_code = 8'd1;
    #1 check(probe_fine == 192'd1, "decoder 1");
    probe_thermometer_code = 8'd191;
    #1 check(probe_fine == {1'b0, {191{1'b1}}}, "decoder 191");
    probe_thermometer_code = 8'd192;
    #1 check(probe_fine == {192{1'b1}}, "decoder 192");

    // LOCK DETECT
    write_register(6'd1, 16'd16);
    // The pattern tests hold the tracking gear to the wide gear's run limit of 8
    write_register(6'd11, 16'd8);
    pattern_mode = 1'b1;
    preset(6'd20, 12'd1536, 1'b1);
    lock_cycle = cycle;
    cycles(15);
    check(!lock, "no lock before the first block ends");
    cycles(1);
    check(lock, "exact count of W edges passes");
    check(lock_rise - lock_cycle == 16, "lock after one block of W = 16");
    cycles(16);
    check(gear && gear_rise - lock_rise == 16, "tracking gear 16 cycles after lock");

    cycles(4);
    extra_edges = 1;
    cycles(12);
    check(!lock && !gear, "W+1 edges lose lock and select wide gear");
    cycles(16);
    check(lock, "relock on the next good block");

    cycles(4);
    drop_edges = 1;
    cycles(12);
    check(!lock, "W-1 edges lose lock");
    cycles(16);
    check(lock, "relock after W-1 block");

    lock_cycle = cycle;
    forced_run = 8;
    cycles(40);
    check(gear && lock && lock_fall < lock_cycle, "run of 8 passes in the tracking gear");
    lock_cycle = cycle;
    forced_run = 9;
    cycles(30);
    check(lock_fall > lock_cycle, "run of 9 loses lock against a tracking limit of 8");

    preset(6'd20, 12'd1536, 1'b1);
    drop_edges = 0;
    cycles(8);
    drop_edges = 1;
    cycles(8);
    check(!lock, "W-1 edges block never locks");

    // Gear shift delay set to 5
    write_register(6'd4, 16'd5);
    preset(6'd20, 12'd1536, 1'b1);
    cycles(24);
    check(gear && gear_rise - lock_rise == 5, "tracking gear 5 cycles after lock");
    write_register(6'd4, 16'd16);

    // Two blocks to lose lock
    write_register(6'd3, 16'd2);
    preset(6'd20, 12'd1536, 1'b1);
    cycles(20);
    extra_edges = 1;
    cycles(12);
    check(lock, "one failing block keeps lock with LOSS_BLOCKS = 2");
    extra_edges = 1;
    cycles(16);
    check(!lock, "two failing blocks lose lock");
    write_register(6'd3, 16'd1);

    // Rail fails a block, the same pattern one band lower locks
    preset(6'd63, 12'd3072, 1'b1);
    cycles(16);
    check(!lock, "block with a rail at band 63 fails");
    cycles(16);
    check(lock, "next block without a rail passes");
    preset(6'd62, 12'd3072, 1'b1);
    cycles(16);
    check(lock && band == 6'd63, "hop without a rail passes");

    // Shift disabled
    write_register(6'd5, 16'd1);
    preset(6'd20, 12'd1536, 1'b1);
    held = gear;
    repeat (40) begin
      @(negedge clk);
      held &= gear;
    end
    check(lock && held, "shift_disable keeps tracking gear through lock");
    extra_edges = 1;
    cycles(17);
    held = gear;
    check(!lock && held, "shift_disable keeps tracking gear after loss");
    write_register(6'd5, 16'd0);

    // Tracking-gear runs against the default limit of 32
    pattern_mode = 1'b1;
    preset(6'd20, 12'd1536, 1'b1);
    write_register(6'd11, 16'd32);
    cycles(40);
    check(lock && gear, "lock and shift before the long runs");
    lock_cycle = cycle;
    forced_run = 32;
    cycles(70);
    check(gear && lock && lock_fall < lock_cycle, "run of 32 passes in the tracking gear");
    lock_cycle = cycle;
    forced_run = 33;
    cycles(70);
    check(lock_fall > lock_cycle, "run of 33 loses lock in the tracking gear");

    // A run of 9 in the wide gear loses lock
    write_register(6'd4, 16'd200);
    preset(6'd20, 12'd1536, 1'b1);
    cycles(20);
    check(lock && !gear, "locked in the wide gear with the shift held off");
    lock_cycle = cycle;
    forced_run = 9;
    cycles(30);
    check(!gear && lock_fall > lock_cycle, "run of 9 loses lock in the wide gear");
    write_register(6'd4, 16'd16);

    // Reset in the middle of a run
    @(negedge clk) rst_n = 1'b0;
    #1 check(known_outputs() && !lock && !gear && fine_code == 8'd0, "asynchronous reset clears outputs");
    pattern_mode = 1'b0;

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  end

  initial begin
    #(50_000 * PERIOD);
    $display("timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish_and_return(1);
  end

endmodule
