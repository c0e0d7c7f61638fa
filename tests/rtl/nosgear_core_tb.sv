// Self-checking testbench of the loop logic against hand-computed answers.
`timescale 1ps/1ps

module nosgear_core_tb;

  localparam int PERIOD = 4000;
  localparam int KI_WIDE = 64;     // ki_wide of the filter cases, 1/4096 LSB a cycle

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

  // Gain scale on its own, over N
  logic [4:0]      probe_ratio = 5'd16;
  logic [7:0]      probe_n16 = 8'd64;
  logic [7:0]      probe_scale;
  logic [9:0]      probe_scale_fine;
  logic [7:0][7:0] probe_table = '0;

  nosgear_band_scale scale_probe (
    .band(6'd0), .divide_ratio(probe_ratio), .scale_n16(probe_n16), .scale_table(1'b0),
    .band_scale(probe_table), .scale(probe_scale), .scale_fine(probe_scale_fine)
  );

  localparam logic [2:0] STATE_RESET   = 3'd0;
  localparam logic [2:0] STATE_BAND    = 3'd1;
  localparam logic [2:0] STATE_FINE    = 3'd2;
  localparam logic [2:0] STATE_ACQUIRE = 3'd3;
  localparam logic [2:0] STATE_LOCK    = 3'd4;
  localparam logic [2:0] STATE_TRACK   = 3'd5;
  localparam logic [2:0] STATE_HOP     = 3'd6;
  localparam logic [2:0] STATE_FAIL    = 3'd7;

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

  // CLOCK
  always #(PERIOD / 2) clk = ~clk;

  // DIVIDED CLOCK
  // Aligned mode puts the divided edges 10 ps before or after the reference rising edge in
  // a fixed pseudo-random order, as in lock; drop_edges removes pulses and extra_edges adds
  // one a quarter cycle later. DCO mode is a behavioural ring and divider that restarts
  // with en: the first divided edge comes dco_offset after en rises, and each period is
  // set by the band and fine code at the edge that starts it. Slip mode runs free at a
  // fixed period.
  typedef enum {DIV_ALIGNED, DIV_DCO, DIV_SLIP, DIV_OFF} div_mode_t;
  div_mode_t div_mode = DIV_ALIGNED;

  int drop_edges = 0;
  int extra_edges = 0;
  logic [7:0] edge_pattern = 8'ha5;

  always @(negedge clk) begin
    edge_pattern = {edge_pattern[6:0], ^(edge_pattern & 8'b1011_1000)};
    if (div_mode == DIV_ALIGNED) begin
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
  end

  realtime dco_offset = PERIOD + 97;    // en rising to the first divided edge, the offset at N = 16
  real     dco_lsb = 1.0;          // divided period per fine LSB, ps
  real     dco_band_step = 105.0;  // divided period per band, ps
  real     dco_target_band = 20.0;
  real     dco_target_fine = 100.0;
  realtime slip_period = PERIOD;

  realtime last_edge = 0;
  realtime next_edge = 1.0e15;
  int      dco_run = 0;

  function automatic realtime dco_period();
    return PERIOD + dco_lsb * (real'(fine_code) - dco_target_fine)
                  + dco_band_step * (real'(band) - dco_target_band);
  endfunction

  task automatic run_dco(input int run);
    realtime period;
    next_edge = $realtime + dco_offset;
    forever begin
      #(next_edge - $realtime);
      if (run != dco_run || !en || div_mode != DIV_DCO) return;
      div = 1'b1;
      last_edge = $realtime;
      period = dco_period();
      next_edge = $realtime + period;
      #(period / 2);
      if (run != dco_run) return;
      div = 1'b0;
    end
  endtask

  always @(posedge en) begin
    if (div_mode == DIV_DCO) begin
      dco_run++;
      fork run_dco(dco_run); join_none
    end
  end

  always @(negedge en) begin
    if (div_mode == DIV_DCO) begin
      dco_run++;
      div = 1'b0;
      next_edge = 1.0e15;
    end
  end

  task automatic run_slip(input int run);
    next_edge = $realtime + slip_period / 3;
    forever begin
      #(next_edge - $realtime);
      if (run != dco_run || div_mode != DIV_SLIP) return;
      div = 1'b1;
      last_edge = $realtime;
      next_edge = $realtime + slip_period;
      #(slip_period / 2);
      if (run != dco_run) return;
      div = 1'b0;
    end
  endtask

  // DETECTOR STAND-INS
  // Pattern mode gives the period-6 limit cycle of a locked loop and changes the
  // decision on the falling edge like the retiming flop. A forced run starts after
  // a late decision and is followed by three late ones, so its length is exact.
  // Phase mode decides early when the nearest divided edge came before the rising edge.
  typedef enum {EARLY_HELD, EARLY_PATTERN, EARLY_PHASE} early_mode_t;
  early_mode_t early_mode = EARLY_HELD;

  int   pattern_phase = 0;
  int   forced_run = 0;
  bit   in_run = 1'b0;
  logic phase_decision = 1'b0;

  always @(posedge clk)
    phase_decision = ($realtime - last_edge) < (next_edge - $realtime);

  always @(negedge clk) begin
    if (early_mode == EARLY_PATTERN) begin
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
    end else if (early_mode == EARLY_PHASE) begin
      early = phase_decision;
    end
  end

  // EDGE MONITOR
  int cycle = 0;
  int lock_rise = -1;
  int lock_fall = -1;
  int gear_rise = -1;
  int lock_count = 0;
  logic lock_last = 1'b0;
  logic gear_last = 1'b0;

  always @(posedge clk) begin
    cycle++;
    #1;
    if (lock && !lock_last) begin
      lock_rise = cycle;
      lock_count++;
    end
    if (!lock && lock_last) lock_fall = cycle;
    if (gear && !gear_last) gear_rise = cycle;
    lock_last = lock;
    gear_last = gear;
  end

  // MODULUS MONITOR
  // p and ext may change only on a rising reference edge, together, from one legal
  // setting to the next with nothing in between.
  int modulus_changes = 0;
  int modulus_off_edge = 0;
  int modulus_extra = 0;
  realtime modulus_time = -1;
  logic [4:0] modulus_last = 5'b10000;

  always @(p or ext) begin
    modulus_changes++;
    if ((int'($realtime) % PERIOD) != PERIOD / 2)
      modulus_off_edge++;
    if ($realtime == modulus_time)
      modulus_extra++;
    modulus_time = $realtime;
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

  task automatic write_level(input int ratio, input int slot);
    write_register(6'd0, 16'(ratio + 256 * slot));
  endtask

  // Presets on one edge and leaves the decision for the first filter cycle in place.
  task automatic preset(input logic [5:0] band_code, input logic [11:0] level, input logic first_early);
    @(negedge clk);
    preset_load  = 1'b1;
    preset_band  = band_code;
    preset_fine  = level;
    if (early_mode == EARLY_HELD) early = first_early;
    @(negedge clk);
    preset_load  = 1'b0;
    #1;
  endtask

  // Presets band 20 at fine 96 with a burst of divided edges between the last falling edge
  // and the last preset edge, where the synchroniser has not sampled them yet, as when the
  // ring runs ahead of the first reference edge. The aligned edge at the preset edge is
  // left out. With restart set, a reset pulse comes first, with the preset held through
  // its release as the co-simulation wrapper does.
  task automatic preset_after_burst(input int burst, input bit restart_first);
    @(posedge clk);
    #1 div_mode = DIV_OFF;
    @(negedge clk);
    preset_load = 1'b1;
    preset_band = 6'd20;
    preset_fine = 12'd1536;
    if (restart_first) begin
      rst_n = 1'b0;
      #(PERIOD / 4) rst_n = 1'b1;
      repeat (2) @(negedge clk);
    end
    #1;
    repeat (burst) begin
      #(PERIOD / 10) div = 1'b1;
      #(PERIOD / 20) div = 1'b0;
    end
    div_mode = DIV_ALIGNED;
    @(negedge clk);
    preset_load = 1'b0;
    #1;
  endtask

  task automatic decide(input logic value, input int count);
    early = value;
    cycles(count);
  endtask

  task automatic wait_state(input logic [2:0] target, input int limit, output int waited);
    waited = 0;
    while (state != target && waited < limit) begin
      @(negedge clk);
      waited++;
    end
    #1;
  endtask

  // Gains the filter and search cases were worked out for
  task automatic write_filter_gains();
    write_register(6'd6, 16'd4);
    write_register(6'd7, 16'(KI_WIDE));
    write_register(6'd8, 16'd2);
    write_register(6'd9, 16'd32);
  endtask

  // Shift of fine run k below its search code at unity band scale
  function automatic int run_shift(input int k);
    return (16 * int'(dut.sequencer.offset_weight(dut.sequencer.run_periods(4'(k), 8'd16, 5'd16), 5'd16))) >> 8;
  endfunction

  function automatic int run_code(input int x, input int k);
    return x > run_shift(k) ? x - run_shift(k) : 0;
  endfunction

  function automatic int modulus(input logic [3:0] bits, input logic extend);
    return extend ? 16 : 8 + bits[0] + 2 * bits[1] + 4 * bits[2];
  endfunction

  // A reduction XOR is unknown when any bit is. Icarus 13 gave wrong answers from
  // $isunknown on wide concatenations.
  function automatic bit known_outputs();
    return (^{band, fine, fine_code, en, p, ext, restart, lock, gear, rail,
              cal_fail, reg_error, state}) !== 1'bx;
  endfunction

  int levels[5] = '{1541, 8, 1, 3071, 3072};
  int sum;
  int lock_cycle;
  int waited;
  int count;
  int trial;
  int expected;
  bit held;
  bit shift_held;
  real offsets[3] = '{0.02, 0.035, 0.06};

  initial begin
    // RESET AND COLD START
    rst_n = 1'b0;
    #1;
    check(known_outputs(), "outputs defined in reset");
    check(en == 1'b0 && restart == 1'b1, "reset holds ring and divider");
    check(state == STATE_RESET && p == 4'd0 && ext == 1'b1, "reset state at N = 16");
    #(3 * PERIOD) rst_n = 1'b1;
    cycles(1);
    check(en == 1'b0 && state == STATE_RESET, "reset released on the second edge");
    cycles(2);
    check(known_outputs(), "outputs defined after reset");
    check(state == STATE_BAND && en == 1'b0 && restart == 1'b1, "cold start holds the ring one cycle");
    check(band == 6'd32 && fine_code == 8'd80, "band search codes loaded while held");
    check(dut.kp_pull == 8'd48 && dut.ki_pull == 12'd768, "pull-in gains reset to 48 and 768");
    check(dut.kp_wide == 8'd5 && dut.ki_wide == 12'd80 && dut.kp_track == 8'd3 && dut.ki_track == 12'd48,
          "wide and tracking gains reset to 5, 80, 3 and 48");
    check(dut.registers.scale_n16 == 8'd42 && dut.filter.scale == 10'd42, "gain scale at N = 16 resets to 42/64");
    check(dut.run_max == 8'd8 && dut.run_max_track == 8'd64, "run limits reset to 8 and 64");
    cycles(1);
    check(en == 1'b1 && restart == 1'b0, "ring and divider released on one edge");
    held = 1'b1;
    repeat (34) begin
      @(negedge clk);
      held &= en;
    end
    cycles(1);
    check(held && !en && restart, "a band step runs 35 cycles, then holds");
    cycles(1);
    check(en, "the next band step released after one held cycle");

    // DIVIDE RATIO AND LEVEL WRITES
    write_level(12, 0);
    check(p == 4'd0 && ext == 1'b1, "N = 12 not applied on the write edge");
    cycles(1);
    check(modulus(p, ext) == 12 && state == STATE_BAND && !en, "N = 12 restarts the cold path");
    write_level(7, 0);
    cycles(1);
    check(modulus(p, ext) == 12 && reg_error, "N = 7 refused, reg_error set");
    write_level(17, 0);
    cycles(1);
    check(modulus(p, ext) == 12 && reg_error && dut.divide_ratio == 5'd12, "N = 17 refused, N kept");
    write_level(15, 0);
    cycles(1);
    check(modulus(p, ext) == 15 && !reg_error, "N = 15, reg_error cleared");
    write_level(8, 3);
    cycles(1);
    check(modulus(p, ext) == 8 && dut.registers.level_slot == 3'd3, "N = 8 in slot 3");
    write_level(16, 0);
    cycles(1);
    check(modulus(p, ext) == 16, "N = 16");
    write_register(6'd1, 16'd15);
    check(reg_error, "W of 15 refused");
    write_register(6'd1, 16'd129);
    check(dut.lock_window == 8'd64 && reg_error, "W of 129 refused");
    write_register(6'd10, 16'd193);
    check(dut.band_step == 8'd100 && reg_error, "band step of 193 refused");
    write_register(6'd10, 16'd192);
    check(dut.band_step == 8'd192 && !reg_error, "band step of 192 taken");
    write_register(6'd40, 16'd1);
    check(reg_error, "unmapped address refused");
    write_register(6'd26, 16'd193);
    check(reg_error && !dut.registers.stored_valid[2], "stored fine code of 193 refused");

    // Unity band scale, the earlier gains and the earlier band step for the filter cases
    write_filter_gains();
    for (int i = 0; i < 8; i++)
      write_register(6'd16 + 6'(i), 16'd16);
    write_register(6'd32, 16'h8000 | 16'd2150);
    write_register(6'd10, 16'd140);

    // GAIN SCALE BY N
    // The scale goes as 16 / N, rounded, in 1/64 for the filter and 1/16 for the searches.
    for (int j = 0; j < 3; j++) begin
      probe_n16 = (j == 0) ? 8'd42 : (j == 1) ? 8'd64 : 8'd255;
      for (int n = 8; n <= 16; n++) begin
        probe_ratio = 5'(n);
        #1;
        check(int'(probe_scale_fine) == (int'(probe_n16) * 32 + n) / (2 * n) &&
              int'(probe_scale) == (int'(probe_n16) * 8 + n) / (2 * n),
              $sformatf("gain scale %0d/64 at N = 16 gives %0d/64 and %0d/16 at N = %0d",
                        probe_n16, probe_scale_fine, probe_scale, n));
      end
    end

    // PRESET
    preset(6'd20, 12'd1536, 1'b1);
    check(state == STATE_ACQUIRE && en && !restart, "preset enters the wide gear running");
    check(dut.filter.integrator == 393216, "preset integrator 96 LSB");
    check(band == 6'd20 && gear == 1'b0, "preset band and wide gear");

    // WIDE GEAR STEP AND RAMP
    // The expected levels here and in the band scale and hop cases hold for KI wide below 128.
    check(dut.filter.level == 1540, "wide step +0.25 LSB + KI");
    decide(1'b1, 1);
    check(dut.filter.integrator == 393216 + KI_WIDE, "wide integrator + KI");
    decide(1'b1, 4096 / KI_WIDE - 1);
    check(dut.filter.integrator == 397312, "wide ramp of 4096 / KI cycles = 1 LSB");
    check(dut.filter.level == 1556, "wide ramp level 97.25 LSB");
    decide(1'b0, 1);
    check(dut.filter.level == 1547, "wide step down -0.25 LSB");

    // TRACKING GEAR STEP AND RAMP
    write_register(6'd5, 16'd1);
    preset(6'd20, 12'd1536, 1'b1);
    check(gear == 1'b1, "shift_disable holds tracking gear");
    check(dut.filter.level == 1538, "tracking step +0.125 LSB +1/128");
    decide(1'b1, 128);
    check(dut.filter.integrator == 397312, "tracking ramp 128 cycles = 1 LSB");
    check(dut.filter.level == 1554, "tracking ramp level 97.125 LSB");
    decide(1'b0, 1);
    check(dut.filter.level == 1549, "tracking step down -0.125 LSB");
    write_register(6'd5, 16'd0);

    // GAIN TAPER
    // A shift from wide gains of 48 and 768 to the tracking gains of 2 and 32 halves the
    // gains in force every 8 cycles.
    write_register(6'd6, 16'd48);
    write_register(6'd7, 16'd768);
    preset(6'd20, 12'd1536, 1'b1);
    check(dut.filter.kp == 8'd48 && dut.filter.ki == 12'd768, "wide gains of 48 and 768 after a preset");
    decide(1'b1, 2);
    decide(1'b0, 2);
    write_register(6'd5, 16'd1);
    cycles(1);
    check(gear && dut.filter.kp == 8'd24 && dut.filter.ki == 12'd384, "tracking gear starts at half the wide gains");
    decide(1'b1, 8);
    check(dut.filter.kp == 8'd12 && dut.filter.ki == 12'd192, "a quarter 8 cycles later");
    decide(1'b0, 24);
    check(dut.filter.kp == 8'd2 && dut.filter.ki == 12'd32, "tracking gains after four halving stages");
    preset(6'd20, 12'd1536, 1'b1);
    check(dut.filter.kp == 8'd2 && dut.filter.ki == 12'd32, "a preset clears the taper");
    write_register(6'd5, 16'd0);
    write_register(6'd6, 16'd4);
    write_register(6'd7, 16'(KI_WIDE));

    // BAND SCALE
    write_register(6'd18, 16'd32);
    preset(6'd20, 12'd1536, 1'b1);
    check(dut.filter.level == 1544, "band scale 2 doubles KP and KI");
    decide(1'b1, 1);
    check(dut.filter.integrator == 393216 + 2 * KI_WIDE, "band scale 2 integrator step");
    preset(6'd8, 12'd1536, 1'b1);
    check(dut.filter.level == 1540, "other band at unity scale");
    write_register(6'd18, 16'd8);
    write_register(6'd5, 16'd1);
    preset(6'd20, 12'd1536, 1'b1);
    decide(1'b1, 1);
    check(dut.filter.integrator == 393232, "scale 1/2 keeps 1/256 LSB in tracking");
    write_register(6'd5, 16'd0);
    write_register(6'd18, 16'd16);

    // BAND HOP AND RAILS
    // The band hops on the decision whose proportional step would pass a fine rail.
    preset(6'd20, 12'd3067, 1'b1);
    decide(1'b1, 256 / KI_WIDE);
    check(band == 6'd20 && dut.filter.integrator == 785408, "integrator at 192 LSB less KP, no hop");
    check(dut.filter.level == 832, "hop level 52 LSB");
    decide(1'b1, 1);
    check(band == 6'd21 && dut.filter.integrator == 211968 + KI_WIDE, "hop up, integrator -140 LSB");
    check(rail == 1'b0, "no rail on a hop");
    check(dut.filter.kp == 8'd48 && dut.filter.ki == 12'd768, "pull-in gains after a band hop");
    held = 1'b1;
    for (int i = 0; i < 63; i++) begin
      decide(1'(i % 2), 1);
      held &= (dut.filter.kp == 8'd48 && band == 6'd21);
    end
    check(held, "pull-in gains held for 64 cycles after the hop");
    decide(1'b0, 1);
    check(dut.filter.kp == 8'd24 && dut.filter.ki == 12'd384, "half the pull-in gains after 64 cycles");
    decide(1'b1, 8);
    check(dut.filter.kp == 8'd12 && dut.filter.ki == 12'd192, "a quarter of the pull-in gains 8 cycles later");
    decide(1'b0, 8);
    check(dut.filter.kp == 8'd6 && dut.filter.ki == 12'd96, "an eighth 8 cycles later");
    decide(1'b1, 8);
    check(dut.filter.kp == 8'd4 && dut.filter.ki == 12'(KI_WIDE), "wide gains after three halving stages");

    // The pull-in gains come from their own registers, not from the wide gains
    write_register(6'd14, 16'd40);
    check(dut.kp_pull == 8'd40 && !reg_error, "KP pull-in of 40 taken");
    write_register(6'd15, 16'd1000);
    check(dut.ki_pull == 12'd1000 && !reg_error, "KI pull-in of 1000 taken");
    write_register(6'd6, 16'd6);
    write_register(6'd7, 16'd96);
    preset(6'd20, 12'd3072, 1'b1);
    decide(1'b1, 1);
    check(band == 6'd21 && dut.filter.integrator == 213088, "hop at the wide gains of 6 and 96");
    check(dut.filter.kp == 8'd40 && dut.filter.ki == 12'd1000, "pull-in registers after a band hop");
    decide(1'b1, 1);
    check(dut.filter.integrator == 214088 && dut.filter.level == 880, "pull-in step at KP 40 and KI 1000");
    decide(1'b1, 63);
    check(dut.filter.kp == 8'd20 && dut.filter.ki == 12'd500, "half the pull-in registers after the hop's pull-in");
    decide(1'b0, 16);
    check(dut.filter.kp == 8'd6 && dut.filter.ki == 12'd125, "KP at the wide register while KI still halves");
    decide(1'b1, 8);
    check(dut.filter.kp == 8'd6 && dut.filter.ki == 12'd96, "wide registers after the hop's pull-in and taper");
    write_register(6'd15, 16'h1200);
    check(dut.ki_pull == 12'd512 && !reg_error, "KI pull-in keeps bits 11:0 as KI wide does");
    write_register(6'd14, 16'd24);
    write_register(6'd6, 16'd4);
    write_register(6'd7, 16'(KI_WIDE));
    preset(6'd20, 12'd0, 1'b0);
    check(dut.filter.level == 2235, "hop down level 139.69 LSB");
    decide(1'b0, 1);
    check(band == 6'd19 && dut.filter.integrator == 573440 - KI_WIDE, "hop down, integrator +140 LSB");
    preset(6'd20, 12'd5, 1'b0);
    decide(1'b0, 256 / KI_WIDE);
    check(band == 6'd20 && dut.filter.integrator == 1024, "integrator at KP above 0, no hop");
    decide(1'b0, 1);
    check(band == 6'd19 && dut.filter.integrator == 574464 - KI_WIDE, "hop down once the late step would pass 0");
    write_register(6'd5, 16'd1);
    preset(6'd20, 12'd3072, 1'b1);
    decide(1'b1, 1);
    check(band == 6'd21 && gear && dut.filter.kp == 8'd24 && dut.filter.ki == 12'd512,
          "pull-in registers after a band hop with shifting disabled, tracking gear held");
    write_register(6'd5, 16'd0);
    write_register(6'd10, 16'd100);
    preset(6'd20, 12'd3072, 1'b1);
    decide(1'b1, 1);
    check(band == 6'd21 && dut.filter.integrator == 376832 + KI_WIDE, "hop by a band step of 100 LSB");
    write_register(6'd10, 16'd192);
    preset(6'd20, 12'd3072, 1'b1);
    decide(1'b1, 1);
    check(band == 6'd21 && dut.filter.integrator == KI_WIDE, "hop by 192 LSB leaves the integrator in range");
    decide(1'b1, 4);
    check(band == 6'd21, "no hop back after a hop by 192 LSB");
    write_register(6'd10, 16'd200);
    check(dut.band_step == 8'd192 && reg_error, "band step of 200 refused");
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
    // Losses and failed blocks are allowed without limit here, so no search starts.
    write_register(6'd12, 16'd255);
    write_register(6'd13, 16'd255);
    write_register(6'd1, 16'd16);
    // The pattern tests hold the tracking gear to the wide gear's run limit of 8
    write_register(6'd11, 16'd8);
    early_mode = EARLY_PATTERN;
    preset(6'd20, 12'd1536, 1'b1);
    lock_cycle = cycle;
    cycles(17);
    check(!lock, "no lock before the first block ends");
    cycles(1);
    check(lock, "exact count of W edges passes");
    check(lock_rise - lock_cycle == 18, "lock after two cycles and one block of W = 16");
    cycles(2);
    check(state == STATE_LOCK, "locked state in the wide gear");
    cycles(14);
    check(gear && gear_rise - lock_rise == 16, "tracking gear 16 cycles after lock");
    check(state == STATE_TRACK, "tracking state");

    cycles(4);
    extra_edges = 1;
    cycles(12);
    check(!lock && !gear, "W+1 edges lose lock and select wide gear");
    cycles(2);
    check(state == STATE_ACQUIRE, "loss of lock returns to acquisition");
    cycles(14);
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
    cycles(10);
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
    cycles(22);
    extra_edges = 1;
    cycles(12);
    check(lock, "one failing block keeps lock with LOSS_BLOCKS = 2");
    extra_edges = 1;
    cycles(16);
    check(!lock, "two failing blocks lose lock");
    write_register(6'd3, 16'd1);

    // Rail fails a block, the same pattern one band lower locks
    preset(6'd63, 12'd3072, 1'b1);
    cycles(18);
    check(!lock, "block with a rail at band 63 fails");
    cycles(16);
    check(lock, "next block without a rail passes");
    preset(6'd62, 12'd3072, 1'b1);
    cycles(18);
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

    // Tracking-gear runs against the default limit of 64
    preset(6'd20, 12'd1536, 1'b1);
    write_register(6'd11, 16'd64);
    cycles(40);
    check(lock && gear, "lock and shift before the long runs");
    lock_cycle = cycle;
    forced_run = 64;
    cycles(100);
    check(gear && lock && lock_fall < lock_cycle, "run of 64 passes in the tracking gear");
    lock_cycle = cycle;
    forced_run = 65;
    cycles(100);
    check(lock_fall > lock_cycle, "run of 65 loses lock in the tracking gear");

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

    // Acquisition in the tracking gear is judged by the tracking limit (64 here) capped at
    // half the block less one, 7 at W = 16, below the half-block run of a slipping loop
    write_register(6'd5, 16'd1);
    preset(6'd20, 12'd1536, 1'b1);
    forced_run = 12;
    lock_count = 0;
    cycles(17);
    check(!lock && lock_count == 0, "run of 12 before lock fails acquisition with shifting disabled");
    cycles(31);
    check(lock, "shifting disabled locks on a later clean block");
    preset(6'd20, 12'd1536, 1'b1);
    forced_run = 8;
    lock_count = 0;
    cycles(18);
    check(!lock && lock_count == 0, "run of 8 before lock fails at W = 16 with shifting disabled");
    preset(6'd20, 12'd1536, 1'b1);
    forced_run = 7;
    cycles(18);
    check(lock && gear, "run of 7 before lock passes at W = 16 with shifting disabled");
    write_register(6'd5, 16'd0);

    // First block after a clear
    preset_after_burst(3, 1'b0);
    lock_cycle = cycle;
    cycles(17);
    check(!lock, "no lock before the first block after a burst at the preset");
    cycles(1);
    check(lock && lock_rise - lock_cycle == 18,
          "first block after a burst at the preset counts only its own edges");
    preset_after_burst(2, 1'b1);
    check(state == STATE_ACQUIRE && dut.lock_window == 8'd64, "restart by a reset pulse under a preset");
    lock_cycle = cycle;
    cycles(65);
    check(!lock, "no lock before the first block after a restart");
    cycles(1);
    check(lock && lock_rise - lock_cycle == 66,
          "first block after a restart counts only its own edges");
    write_register(6'd1, 16'd16);
    write_register(6'd10, 16'd140);
    write_register(6'd11, 16'd64);
    write_register(6'd12, 16'd255);
    write_register(6'd13, 16'd255);
    write_filter_gains();
    for (int i = 0; i < 8; i++)
      write_register(6'd16 + 6'(i), 16'd16);
    write_register(6'd32, 16'h8000 | 16'd2150);

    // Band step learned from a hop made in the tracking gear. The integrator is set near the
    // top rail by a force, the hop edge follows, and the decisions after it move the
    // integrator by 8 x 768 less KI wide (1/4096 LSB) before the window ends on edge 192.
    preset(6'd20, 12'd1536, 1'b1);
    cycles(40);
    check(lock && gear, "tracking before the learning hop");
    early_mode = EARLY_HELD;
    @(negedge clk);
    early = 1'b1;
    force dut.filter.integrator = 24'sd786000;
    #1 release dut.filter.integrator;
    cycles(1);
    check(band == 6'd21 && dut.filter.integrator == 212592, "hop in the tracking gear by the register's step");
    decide(1'b1, 8);
    for (int i = 0; i < 28; i++) begin
      decide(1'b0, 1);
      decide(1'b1, 1);
    end
    for (int i = 0; i < 63; i++) begin
      decide(1'b0, 1);
      decide(1'b1, 1);
    end
    decide(1'b0, 1);
    check(dut.filter.step_estimate == 573440, "step estimate kept until the window ends");
    decide(1'b1, 1);
    check(dut.filter.step_estimate == 567296 + KI_WIDE, "step estimate 140 LSB less the integrator's move");
    check(band == 6'd21, "no other hop in the window");
    write_register(6'd10, 16'd141);
    cycles(1);
    check(dut.filter.step_estimate == 577536, "a new band step restarts the estimate");
    write_register(6'd10, 16'd140);
    early_mode = EARLY_PATTERN;

    // SLIPPING LOOP
    // The divided clock runs free 2, 3.5 and 6 % off, and the decisions follow its phase.
    // None may assert lock, with shifting on or off.
    early_mode = EARLY_PHASE;
    for (int disable_shift = 0; disable_shift < 2; disable_shift++) begin
      write_register(6'd5, 16'(disable_shift));
      foreach (offsets[i]) begin
        for (int sign = -1; sign <= 1; sign += 2) begin
          div_mode = DIV_OFF;
          slip_period = PERIOD * (1.0 + sign * offsets[i]);
          preset(6'd20, 12'd1536, 1'b1);
          div_mode = DIV_SLIP;
          dco_run++;
          fork run_slip(dco_run); join_none
          lock_count = 0;
          cycles(1000);
          check(lock_count == 0 && state == STATE_ACQUIRE,
                $sformatf("no lock %0.1f %% %s with shift_disable = %0d",
                          100 * offsets[i], sign > 0 ? "slow" : "fast", disable_shift));
        end
      end
    end
    div_mode = DIV_OFF;
    write_register(6'd5, 16'd0);
    cycles(2);

    // LEVEL SLOTS AND HOPS
    div_mode = DIV_ALIGNED;
    early_mode = EARLY_PATTERN;
    write_register(6'd12, 16'd3);
    write_register(6'd13, 16'd2);
    preset(6'd20, 12'd1536, 1'b1);
    cycles(40);
    check(state == STATE_TRACK && dut.registers.stored_valid[0], "slot 0 stored while locked");
    check(dut.registers.stored_band[0] == 6'd20 && dut.registers.stored_fine[0] == 8'd96,
          "slot 0 holds band 20 and fine 96");

    // A hop from stored codes: N, band and fine change together on the edge after the write
    write_register(6'd25, 16'h8000 | (16'd30 << 8) | 16'd50);
    check(dut.registers.stored_valid[1], "slot 1 written through the port");
    modulus_changes = 0;
    modulus_off_edge = 0;
    modulus_extra = 0;
    held = 1'b1;
    @(negedge clk);
    reg_write   = 1'b1;
    reg_address = 6'd0;
    reg_data    = 16'd12 + 16'd256;
    @(posedge clk);
    #1;
    reg_write = 1'b0;
    check(modulus(p, ext) == 16 && band == 6'd20, "hop not applied on the write edge");
    // 16 to 12 starts 141 ps x 4/12 early: at unity scale 648/16 LSB cycles (648 x 4 x 64 / 256),
    // paid on the hop edge, so the first level is 50 LSB plus 40.5.
    check(dut.filter.level == 12'd1448, "hop level raised by the hop shift of 40.5 LSB cycles");
    @(posedge clk);
    #1;
    check(modulus(p, ext) == 12 && band == 6'd30 && (fine_code == 8'd90 || fine_code == 8'd91),
          "hop applies N and codes on one edge");
    check(dut.filter.shift_count == '0 && dut.filter.integrator == 24'sd204800, "hop shift paid on one edge, integrator at the stored code");
    @(posedge clk);
    #1;
    check(fine_code >= 8'd49 && fine_code <= 8'd51, "stored fine code from the second edge");
    check(state == STATE_HOP && en && !restart && !lock, "hop keeps the ring running and relocks");
    repeat (40) begin
      @(negedge clk);
      held &= en && !restart;
    end
    #1;
    check(held, "en held high through the hop");
    check(state == STATE_TRACK && dut.registers.stored_valid[1], "relocked after the hop, slot 1 refreshed");
    check(modulus_changes == 1 && modulus_off_edge == 0 && modulus_extra == 0,
          "p and ext change once, on a rising edge, with nothing in between");

    // A hop to 16 from 15 on one edge
    write_register(6'd26, 16'h8000 | (16'd30 << 8) | 16'd60);
    write_register(6'd27, 16'h8000 | (16'd30 << 8) | 16'd70);
    write_level(15, 2);
    cycles(40);
    check(state == STATE_TRACK && modulus(p, ext) == 15, "hop to 15 relocks");
    modulus_changes = 0;
    modulus_off_edge = 0;
    modulus_extra = 0;
    write_level(16, 3);
    // 15 to 16 starts 141 ps / 16 late: 121/16 LSB cycles (486 x 64 / 256, rounded down).
    check(dut.filter.level == 12'd999, "hop level lowered by the hop shift of 7.56 LSB cycles");
    cycles(1);
    check(modulus(p, ext) == 16 && (fine_code == 8'd62 || fine_code == 8'd63), "hop 15 to 16");
    check(modulus_changes == 1 && modulus_off_edge == 0 && modulus_extra == 0,
          "15 to 16 passes through no third setting");

    // 16 to 8 starts 141 ps early: 1944/16 LSB cycles (972 x 8 x 64 / 256), paid 48 LSB a
    // cycle from the hop edge.
    cycles(40);
    check(state == STATE_TRACK, "locked at 16 before the hop to 8");
    write_register(6'd28, 16'h8000 | (16'd30 << 8) | 16'd100);
    write_level(8, 4);
    check(dut.filter.level == 12'd2368, "hop to 8 raises the level by 48 LSB at most");
    cycles(1);
    check(modulus(p, ext) == 8 && fine_code == 8'd148 && dut.filter.shift_left == -16'sd1176,
          "first 48 LSB of the hop shift paid on the hop edge");
    cycles(1);
    check(dut.filter.shift_left == -16'sd408 && dut.filter.shift_count != '0, "second 48 LSB paid");
    cycles(1);
    check(dut.filter.shift_left == '0 && dut.filter.shift_count == '0, "hop shift paid in three cycles");

    // 8 to 16 from a stored code of 2 LSB starts 141 ps x 8/16 late: 972/16 LSB cycles, of which
    // the bottom rail lets about 2 LSB a cycle through. After 16 cycles the rest is dropped.
    cycles(40);
    check(state == STATE_TRACK && modulus(p, ext) == 8, "locked at 8 before the hop to 16");
    write_register(6'd31, 16'h8000 | (16'd30 << 8) | 16'd2);
    write_level(16, 7);
    check(dut.filter.level == '0 && dut.filter.shift_due == 16'sd972, "hop level held at the bottom rail");
    cycles(1);
    check(fine_code == 8'd0 && dut.filter.shift_left == 16'sd940, "2 LSB of the hop shift paid at the rail");
    shift_held = 1'b1;
    repeat (14) begin
      cycles(1);
      shift_held &= (dut.filter.shift_count != '0) && (dut.filter.level <= 12'd8);
    end
    check(shift_held, "hop shift held at the rail for 16 cycles");
    cycles(1);
    check(dut.filter.shift_count == '0 && dut.filter.level > 12'd16, "rest of the hop shift dropped after 16 cycles");

    // A slot without valid codes takes the cold path
    cycles(40);
    write_level(12, 5);
    cycles(1);
    check(state == STATE_BAND && !en && restart && modulus(p, ext) == 12, "level with no stored codes runs the searches");

    // Stale codes: a hop that never locks clears the slot and runs the searches
    preset(6'd20, 12'd1536, 1'b1);
    cycles(40);
    write_register(6'd28, 16'h8000 | (16'd22 << 8) | 16'd80);
    write_level(16, 4);
    cycles(1);
    check(state == STATE_HOP, "hop to slot 4");
    forced_run = 60;
    cycles(33);
    check(state == STATE_HOP && dut.registers.stored_valid[4], "two failed blocks after a hop keep slot 4");
    cycles(18);
    check(!dut.registers.stored_valid[4] && state == STATE_BAND, "three failed blocks clear slot 4 and run the searches");

    // Stale codes: a divided edge gained after a hop clears the slot at once. The extra edge
    // comes a quarter cycle after reference edge 5 of the hop and is counted on edge 7.
    preset(6'd20, 12'd1536, 1'b1);
    cycles(40);
    write_register(6'd28, 16'h8000 | (16'd22 << 8) | 16'd80);
    write_level(16, 4);
    cycles(1);
    check(state == STATE_HOP, "second hop to slot 4");
    cycles(4);
    extra_edges = 1;
    cycles(2);
    check(state == STATE_HOP && dut.registers.stored_valid[4], "slot 4 kept until the extra edge is counted");
    cycles(1);
    check(!dut.registers.stored_valid[4] && state == STATE_BAND, "a slip after a hop clears slot 4 and runs the searches");

    // Repeated loss of lock runs the searches, except for codes set by a preset
    preset(6'd20, 12'd1536, 1'b1);
    cycles(40);
    check(state == STATE_TRACK, "locked before the losses");
    extra_edges = 1;
    cycles(20);
    check(state == STATE_ACQUIRE && !gear, "first loss returns to the wide gear");
    cycles(20);
    check(state == STATE_LOCK || state == STATE_TRACK, "relocked after the first loss");
    extra_edges = 1;
    cycles(20);
    check(state == STATE_ACQUIRE, "preset codes are not searched again after the second loss");
    cycles(30);
    write_register(6'd30, 16'h8000 | (16'd20 << 8) | 16'd96);
    write_level(16, 6);
    cycles(40);
    check(state == STATE_TRACK, "locked after a hop to slot 6");
    extra_edges = 1;
    cycles(20);
    check(state == STATE_ACQUIRE && !gear, "first loss after the hop returns to the wide gear");
    cycles(20);
    check(state == STATE_LOCK || state == STATE_TRACK, "relocked after the first loss");
    extra_edges = 1;
    cycles(20);
    check((state == STATE_BAND || state == STATE_FINE) && !dut.registers.stored_valid[6],
          "second loss clears slot 6 and runs the searches");
    write_register(6'd12, 16'd16);
    write_register(6'd13, 16'd3);
    write_register(6'd1, 16'd64);

    // BAND AND FINE SEARCH
    // The behavioural DCO sits at band 20 and fine 100. Its first divided edge comes a
    // reference period and 97 ps after en rises, the restart offset at N = 16 with the
    // logic's 50 ps output delay.
    div_mode = DIV_DCO;
    early_mode = EARLY_PHASE;
    write_filter_gains();
    for (int i = 0; i < 8; i++)
      write_register(6'd16 + 6'(i), 16'd16);
    write_register(6'd32, 16'hc000 | 16'd2150);
    write_register(6'd10, 16'd105);
    write_level(16, 0);
    wait_state(STATE_FINE, 300, waited);
    check(state == STATE_FINE && band == 6'd20, "band search finds band 20");
    check(waited >= 144 && waited <= 148, $sformatf("band search closes its far steps early, 146 cycles (%0d)", waited));
    check(int'(fine_code) == run_code(96, 0) && !en, "fine search runs first below 96 by the restart offset, held");
    wait_state(STATE_ACQUIRE, 200, waited);
    check(state == STATE_ACQUIRE && fine_code >= 97 && fine_code <= 103,
          $sformatf("fine search ends within 3 LSB of 100 (%0d)", fine_code));
    check(waited >= 91 && waited <= 95, $sformatf("fine search takes 93 cycles (%0d)", waited));
    check(en, "the wide gear takes over with no restart");
    check(dut.filter.kp == 8'd48 && dut.filter.ki == 12'd768, "the wide gear pulls in at the pull-in gains");
    cycles(64);
    check(dut.filter.kp == 8'd24 && dut.filter.ki == 12'd384, "half the pull-in gains after 64 cycles");
    cycles(24);
    check(dut.filter.kp == 8'd4 && dut.filter.ki == 12'(KI_WIDE), "the wide gear's own gains after the taper");
    wait_state(STATE_LOCK, 340, waited);
    check(state == STATE_LOCK, "the behavioural loop locks after the searches");

    // Band step measured in the neighbouring band. The target sits at fine 150, so band 21
    // holds it at fine 45, and the behavioural DCO's step is 105 LSB. The written step of 80
    // is only the seed.
    dco_target_fine = 150;
    write_register(6'd32, 16'h8000 | 16'd2150);
    write_register(6'd10, 16'd80);
    write_level(16, 0);
    wait_state(STATE_FINE, 300, waited);
    wait_state(STATE_ACQUIRE, 400, waited);
    check(state == STATE_ACQUIRE && band == 6'd20 && fine_code >= 147 && fine_code <= 153,
          $sformatf("fine search with the measurement ends within 3 LSB of 150 (%0d)", fine_code));
    check(dut.step_estimate >= 8'd98 && dut.step_estimate <= 8'd112,
          $sformatf("band step measured within 7 LSB of 105 (%0d)", dut.step_estimate));
    wait_state(STATE_LOCK, 340, waited);
    check(state == STATE_LOCK, "the behavioural loop locks after the measurement");
    dco_target_fine = 100;
    write_register(6'd32, 16'hc000 | 16'd2150);
    write_register(6'd10, 16'd105);

    // Each step moves the search code by its size in the detector's direction, except a
    // late run held on fine 0, and the next run goes below it by the offset weight. The
    // restart offset is 600 ps here.
    dco_offset = 600;
    dco_target_band = 44;
    dco_target_fine = 70;
    write_register(6'd24, 16'd0);
    write_level(16, 0);
    wait_state(STATE_FINE, 300, waited);
    check(band == 6'd44, $sformatf("band search finds band 44 (%0d)", band));
    trial = 96;
    held = 1'b1;
    for (int step = 0; step < 9; step++) begin
      @(posedge en);
      @(negedge en or posedge dut.sequencer.phase[0]);
      if (early)
        trial = trial + int'(dut.sequencer.fine_step(4'(step)));
      else if (trial >= run_shift(step))
        trial = trial - int'(dut.sequencer.fine_step(4'(step)));
      trial = trial < 0 ? 0 : trial > 192 ? 192 : trial;
      expected = (step < 8) ? run_code(trial, step + 1) : trial;
      #1;
      held &= (int'(fine_code) == expected);
      if (state != STATE_FINE) break;
    end
    check(held, "each fine step moves by its step in the detector's direction");

    // A rail moves the band by one and the fine search runs again
    dco_offset = PERIOD + 97;
    dco_band_step = 190;
    dco_target_band = 30;
    dco_target_fine = 10;
    write_register(6'd24, 16'd0);
    write_level(16, 0);
    wait_state(STATE_FINE, 300, waited);
    check(band == 6'd29, $sformatf("band search one band fast of the target (%0d)", band));
    wait_state(STATE_ACQUIRE, 400, waited);
    check(band == 6'd30, $sformatf("second fine search moves to band 30 (%0d)", band));
    check(fine_code >= 7 && fine_code <= 13,
          $sformatf("second fine search ends within 3 LSB of 10 in band 30 (%0d)", fine_code));
    check(dut.sequencer.second_search, "two fine searches ran");

    // CALIBRATION THAT CANNOT SUCCEED
    dco_band_step = 105;
    dco_target_band = 70;
    write_level(16, 0);
    wait_state(STATE_FAIL, 800, waited);
    check(state == STATE_FAIL && cal_fail && band == 6'd63 && fine_code == 8'd192, "target slower than band 63 asserts cal_fail");
    lock_count = 0;
    cycles(300);
    check(cal_fail && !lock && lock_count == 0, "no lock with cal_fail");
    dco_target_band = -6;
    write_level(16, 0);
    cycles(1);
    check(!cal_fail && state == STATE_BAND, "a level write clears cal_fail and runs the searches");
    wait_state(STATE_FAIL, 800, waited);
    check(state == STATE_FAIL && cal_fail && band == 6'd0 && fine_code == 8'd0, "target faster than band 0 asserts cal_fail");

    // Ends of the range where the check step counts exactly 32 edges. At band 63 the
    // detector's sign after 30 periods decides, at band 0 the count alone.
    dco_target_band = 63;
    dco_target_fine = 152;
    write_level(16, 0);
    wait_state(STATE_ACQUIRE, 800, waited);
    check(state == STATE_ACQUIRE && !cal_fail && band == 6'd63,
          $sformatf("slowest code 40 ps a cycle slower than the target is in range (band %0d)", band));
    wait_state(STATE_LOCK, 400, waited);
    check(state == STATE_LOCK && !cal_fail, "a target 40 LSB inside the slow end locks");
    dco_target_fine = 212;
    write_level(16, 0);
    wait_state(STATE_FAIL, 800, waited);
    check(state == STATE_FAIL && cal_fail, "slowest code 20 ps a cycle faster than the target asserts cal_fail");
    dco_target_band = 0;
    dco_target_fine = 30;
    write_level(16, 0);
    wait_state(STATE_ACQUIRE, 800, waited);
    check(state == STATE_ACQUIRE && !cal_fail && band == 6'd0,
          $sformatf("fastest code 30 ps a cycle faster than the target is in range (band %0d)", band));
    wait_state(STATE_LOCK, 400, waited);
    check(state == STATE_LOCK && !cal_fail, "a target 30 LSB inside the fast end locks");
    dco_target_fine = 4;
    write_level(16, 0);
    wait_state(STATE_FINE, 800, waited);
    check(state == STATE_FINE && !cal_fail && band == 6'd0,
          "fastest code 4 ps a cycle faster than the target is in range at band 0");

    // Pull-in after the searches at its own registers, with the wide gains apart
    dco_target_band = 20;
    dco_target_fine = 100;
    write_register(6'd14, 16'd40);
    write_register(6'd15, 16'd640);
    write_register(6'd6, 16'd6);
    write_register(6'd7, 16'd96);
    write_register(6'd24, 16'd0);
    write_level(16, 0);
    wait_state(STATE_ACQUIRE, 800, waited);
    check(state == STATE_ACQUIRE && dut.filter.kp == 8'd40 && dut.filter.ki == 12'd640,
          "the pull-in after the searches runs the pull-in registers");
    cycles(64);
    check(dut.filter.kp == 8'd20 && dut.filter.ki == 12'd320, "half the pull-in registers after the pull-in");
    cycles(16);
    check(dut.filter.kp == 8'd6 && dut.filter.ki == 12'd96, "the wide registers after the pull-in and taper");
    wait_state(STATE_LOCK, 400, waited);
    check(state == STATE_LOCK, "the loop locks with the pull-in and wide registers apart");

    // With shifting disabled the searches' pull-in runs as well, its taper ends at the
    // tracking registers (2 and 32), and the tracking gear is held in every cycle.
    write_register(6'd5, 16'd1);
    write_level(16, 0);
    wait_state(STATE_ACQUIRE, 800, waited);
    check(state == STATE_ACQUIRE && gear && dut.filter.kp == 8'd40 && dut.filter.ki == 12'd640,
          "with shifting disabled the pull-in after the searches runs the pull-in registers");
    held = gear;
    repeat (64) begin
      @(negedge clk);
      held &= gear;
    end
    #1 check(dut.filter.kp == 8'd20 && dut.filter.ki == 12'd320, "half the pull-in registers, shifting disabled");
    repeat (32) begin
      @(negedge clk);
      held &= gear;
    end
    #1 check(dut.filter.kp == 8'd2 && dut.filter.ki == 12'd32, "the tracking registers after the pull-in and taper");
    waited = 0;
    while (state != STATE_TRACK && waited < 400) begin
      @(negedge clk);
      held &= gear;
      waited++;
    end
    #1 check(state == STATE_TRACK && held, "shifting disabled: the loop locks after the searches, tracking gear held");
    write_register(6'd5, 16'd0);

    // RESET IN THE MIDDLE OF A RUN
    @(negedge clk) rst_n = 1'b0;
    #1 check(known_outputs() && !lock && !gear && !cal_fail && fine_code == 8'd0 && !en,
             "asynchronous reset clears outputs");
    early_mode = EARLY_HELD;

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  end

  initial begin
    #(80_000 * PERIOD);
    $display("timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish_and_return(1);
  end

endmodule
