// Start-up sequencer: band and fine searches from aligned restarts, acquisition, lock and level hops.
module nosgear_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        early,             // 1 = divided edge ahead of the reference
  input  logic [7:0]  edge_count,        // divided edges, sampled on the falling edge

  input  logic        preset_load,
  input  logic [5:0]  preset_band,
  input  logic [11:0] preset_fine,       // 1/16 LSB, at most 3072

  input  logic [4:0]  divide_ratio,
  input  logic        level_change,
  input  logic        slot_valid,
  input  logic [5:0]  slot_band,
  input  logic [7:0]  slot_fine,         // whole LSB
  input  logic [7:0]  band_step,         // present estimate, fine LSB
  input  logic [7:0]  scale_n16,         // 1/64
  input  logic        scale_table,
  input  logic        measure_disable,
  input  logic [63:0] band_scale,        // eight scales in 1/16, by band[5:3]
  input  logic [7:0]  acquire_blocks,
  input  logic [7:0]  loss_limit,

  input  logic        lock,
  input  logic        gear,
  input  logic        block_end,
  input  logic        block_pass,
  input  logic        slip,              // edges counted this block differ from its cycles
  input  logic [5:0]  band,
  input  logic [11:0] held_level,        // filter integrator, 1/16 LSB

  output logic        en,
  output logic        restart,
  output logic [3:0]  p,
  output logic        ext,

  output logic        filter_run,
  output logic        pull_in,
  output logic        filter_load,
  output logic [5:0]  load_band,
  output logic [11:0] load_fine,         // 1/16 LSB
  output logic signed [15:0] load_shift, // 1/16 LSB cycles, paid out by the filter after a hop
  output logic        detect_clear,

  output logic        store_write,
  output logic [5:0]  store_band,
  output logic [7:0]  store_fine,
  output logic        store_clear,

  output logic        step_calibrate,
  output logic [7:0]  step_calibrated,

  output logic        cal_fail,
  output logic [2:0]  state
);

  // STATES
  localparam logic [2:0] STATE_RESET   = 3'd0;
  localparam logic [2:0] STATE_BAND    = 3'd1;
  localparam logic [2:0] STATE_FINE    = 3'd2;
  localparam logic [2:0] STATE_ACQUIRE = 3'd3;
  localparam logic [2:0] STATE_LOCK    = 3'd4;
  localparam logic [2:0] STATE_TRACK   = 3'd5;   // shown for STATE_LOCK in the tracking gear
  localparam logic [2:0] STATE_HOP     = 3'd6;
  localparam logic [2:0] STATE_FAIL    = 3'd7;

  // SEARCH SCHEDULE
  // The first divided edge of a run comes one reference period and a restart offset after
  // the release. The band window opens on the falling edge 1.5 cycles after the release,
  // after that edge, and closes 32 cycles later. The count of a falling edge reaches the
  // rising edges through the two-flop synchroniser, so the window is read at cycles 2 and 34
  // of the run.
  localparam logic [5:0] BAND_WINDOW_OPEN  = 6'd2;
  localparam logic [5:0] BAND_WINDOW_CLOSE = 6'd34;
  localparam logic [5:0] BAND_SIGN_CYCLE   = 6'd31;   // detector sign after 30 periods
  localparam logic [7:0] SEARCH_EDGES      = 8'd32;
  localparam logic [3:0] BAND_LAST_STEP    = 4'd5;
  localparam logic [3:0] BAND_CHECK_STEP   = 4'd6;

  // RESTART OFFSET
  // The first divided edge comes on the ring's rising edge N after the release, so the
  // offset is the logic's output delay, the ring's start less one ring period, and the
  // divider delay. The ring starts after about eight stage delays, 0.77 of its period plus
  // about 12 ps at every corner, so the offset is taken by N from the target period: 97 ps
  // at N = 16 and 40 ps at N = 8. The fixed part holds the 50 ps from the reference edge to
  // the outputs at the blocks, and the divider delay at the middle of its corner spread (61
  // to 121 ps), which leaves about 35 ps either way.
  localparam int RESTART_FIXED_PS   = 154;
  localparam int RESTART_RING_SHARE = -229;           // start less a period, thousandths of it

  function automatic int restart_offset_ps(input int ratio);
    return (RESTART_FIXED_PS * 1000 + RESTART_RING_SHARE * 4000 / ratio + 500) / 1000;
  endfunction

  // The searches' weights are in 1/256 LSB at unity scale, where one fine LSB moves the
  // divided edge 18.56 ps / 16 a period.
  function automatic int offset_weight_at(input int ratio);
    return (restart_offset_ps(ratio) * 25600) / 1856;
  endfunction

  // The offset taken at this N, for the loop model's comparison with the restart bench
  /* verilator lint_off UNUSEDSIGNAL */
  logic [9:0] restart_offset /* verilator public_flat_rd */;   // ps
  /* verilator lint_on UNUSEDSIGNAL */

  always_comb begin
    restart_offset = '0;
    for (int n = 8; n <= 16; n++)
      if (divide_ratio == 5'(n))
        restart_offset = 10'(restart_offset_ps(n));
  end

  // HOP START ERROR
  // A hop loads the new N and the stored codes on a reference edge, whose divided edge came
  // from the ring's rising edge one divider delay before it. The new count therefore runs at
  // the old period for the divider delay and the logic's output delay, and the first divided
  // edge after the hop comes (delay)(1 - N_old / N_new) late: 35 ps from N = 12 to 16 and
  // 141 ps early from 16 to 8. The hop hands that error to the filter in fine LSB cycles at
  // the new N's scale, and the filter pays it out over the first cycles. The delay is the
  // restart offset's fixed part less the ring's share: the 50 ps logic delay and the divider
  // delay at the middle of its corner spread. The divider delay and the fine step both grow
  // with slow transistors, so the error left is a few picoseconds at every corner.
  localparam int HOP_DELAY_PS = 141;

  // 1/256 of a 1/16 LSB cycle for each unit of N_new - N_old and of the scale in 1/64, where
  // one LSB held a cycle moves the divided edge 74.24 ps / scale.
  function automatic logic [9:0] hop_weight(input logic [4:0] ratio);
    hop_weight = '0;
    for (int n = 8; n <= 16; n++)
      if (ratio == 5'(n))
        hop_weight = 10'((HOP_DELAY_PS * 1600 * 256 + 3712 * n) / (7424 * n));
  endfunction

  // A DCO up to (T/2 - offset)/32 slow still gives 32 edges. The band search code is
  // raised by that much in fine LSB, with dt = 18.56 ps / scale, so that a target between
  // two bands' crossings lands mid-range.
  function automatic logic [11:0] band_lead_weight(input logic [4:0] ratio);
    band_lead_weight = '0;
    for (int n = 8; n <= 16; n++)
      if (ratio == 5'(n))
        band_lead_weight = 12'((((2000 - restart_offset_ps(n)) / 32) * 25600) / 1856);
  endfunction

  // Each fine step is smaller than the sum of the steps after it, so a decision made wrong
  // by the restart offset can still be undone. A run takes the detector's sign after M
  // periods of drift, at reference edge M + 1 (read on edge M + 2), because the first
  // divided edge meets reference edge 1. M grows as the step shrinks, which keeps the
  // drift of a run well inside half a reference period.
  function automatic logic [7:0] fine_step(input logic [3:0] index);
    case (index)
      4'd0:    fine_step = 8'd40;
      4'd1:    fine_step = 8'd28;
      4'd2:    fine_step = 8'd20;
      4'd3:    fine_step = 8'd14;
      4'd4:    fine_step = 8'd10;
      4'd5:    fine_step = 8'd7;
      4'd6:    fine_step = 8'd5;
      4'd7:    fine_step = 8'd3;
      4'd8:    fine_step = 8'd2;
      default: fine_step = 8'd1;
    endcase
  endfunction

  function automatic logic [5:0] fine_cycles(input logic [3:0] index);
    case (index)
      4'd0:    fine_cycles = 6'd2;
      4'd1:    fine_cycles = 6'd2;
      4'd2:    fine_cycles = 6'd3;
      4'd3:    fine_cycles = 6'd4;
      4'd4:    fine_cycles = 6'd6;
      4'd5:    fine_cycles = 6'd8;
      4'd6:    fine_cycles = 6'd10;
      4'd7:    fine_cycles = 6'd13;
      4'd8:    fine_cycles = 6'd16;
      default: fine_cycles = 6'd18;
    endcase
  endfunction

  // A run at the target reads late because of the restart offset, and flips early only at
  // a code offset/(M dt) faster. Each run therefore goes that much below the search code,
  // with dt = 18.56 ps / scale from the gain scale. Where dt is small the run is lengthened,
  // to the next of the lengths listed here, until the shift is at most RUN_SHIFT_LSB, so that
  // the shift, and the error of the offset taken, stay small against the steps. The loop
  // over N unrolls into a table of constants.
  function automatic logic [11:0] offset_weight(input logic [5:0] periods, input logic [4:0] ratio);
    offset_weight = '0;
    for (int n = 8; n <= 16; n++)
      if (ratio == 5'(n))
        case (periods)
          6'd2:    offset_weight = 12'(offset_weight_at(n) / 2);
          6'd3:    offset_weight = 12'(offset_weight_at(n) / 3);
          6'd4:    offset_weight = 12'(offset_weight_at(n) / 4);
          6'd6:    offset_weight = 12'(offset_weight_at(n) / 6);
          6'd8:    offset_weight = 12'(offset_weight_at(n) / 8);
          6'd10:   offset_weight = 12'(offset_weight_at(n) / 10);
          6'd13:   offset_weight = 12'(offset_weight_at(n) / 13);
          6'd16:   offset_weight = 12'(offset_weight_at(n) / 16);
          6'd18:   offset_weight = 12'(offset_weight_at(n) / 18);
          6'd24:   offset_weight = 12'(offset_weight_at(n) / 24);
          6'd32:   offset_weight = 12'(offset_weight_at(n) / 32);
          default: offset_weight = 12'(offset_weight_at(n) / 40);
        endcase
  endfunction

  localparam int RUN_SHIFT_LSB = 40;

  function automatic logic [15:0] run_weight(input logic [4:0] ratio);
    run_weight = '0;
    for (int n = 8; n <= 16; n++)
      if (ratio == 5'(n))
        run_weight = 16'(offset_weight_at(n) / RUN_SHIFT_LSB);
  endfunction

  function automatic logic [5:0] run_periods(input logic [3:0] index, input logic [7:0] scale,
                                             input logic [4:0] ratio);
    logic [15:0] least;
    logic [5:0]  length;
    least = (scale * run_weight(ratio) + 16'd255) >> 8;
    if (least <= 16'd2)       length = 6'd2;
    else if (least <= 16'd3)  length = 6'd3;
    else if (least <= 16'd4)  length = 6'd4;
    else if (least <= 16'd6)  length = 6'd6;
    else if (least <= 16'd8)  length = 6'd8;
    else if (least <= 16'd10) length = 6'd10;
    else if (least <= 16'd13) length = 6'd13;
    else if (least <= 16'd16) length = 6'd16;
    else if (least <= 16'd18) length = 6'd18;
    else if (least <= 16'd24) length = 6'd24;
    else if (least <= 16'd32) length = 6'd32;
    else                      length = 6'd40;
    run_periods = (length > fine_cycles(index)) ? length : fine_cycles(index);
  endfunction

  localparam logic [3:0] FINE_LAST_STEP = 4'd8;
  localparam logic [7:0] FINE_START     = 8'd96;
  localparam logic [7:0] FINE_TOP       = 8'd192;

  localparam logic [10:0] LOSS_CLEAR_CYCLES = 11'd1024;

  // The searches leave an error of a few LSB, set mostly by how far the restart offset is
  // from the one taken and by the error of the scale. The wide gear closes it in about
  // 1 us, and in a few tens of cycles at the pull-in gains (by default 12 times its own). It
  // runs so for PULL_IN_CYCLES after the searches, or until lock.
  localparam logic [6:0]  PULL_IN_CYCLES    = 7'd64;

  logic [2:0]  phase;
  logic [3:0]  step;
  logic [5:0]  cycle;
  logic [5:0]  band_trial;
  logic [7:0]  fine_trial;
  logic        second_search;
  logic [7:0]  window_mark;
  logic [7:0]  blocks;
  logic [7:0]  losses;
  logic [10:0] held_cycles;
  logic [4:0]  modulus_setting;          // {ext, p}
  logic        preset_codes;
  logic        preset_codes_next;
  logic        run_clamped;              // the fine run sits on 0 below its search code
  logic [6:0]  pull_in_count;

  logic [2:0]  phase_next;
  logic [3:0]  step_next;
  logic [5:0]  cycle_next;
  logic [5:0]  band_trial_next;
  logic [7:0]  fine_trial_next;
  logic        second_search_next;
  logic [7:0]  window_mark_next;
  logic [7:0]  blocks_next;
  logic [7:0]  losses_next;
  logic [10:0] held_cycles_next;
  logic        en_next;
  logic        restart_next;
  logic        ratio_load;
  logic        cal_fail_next;

  // DIVIDER MODULUS
  logic [3:0] ratio_p;
  logic       ratio_ext;

  assign ratio_ext = (divide_ratio == 5'd16);
  assign ratio_p   = ratio_ext ? 4'd0 : {1'b0, divide_ratio[2:0]};

  // BAND DECISION
  logic [7:0] window_edges;
  logic [7:0] window_cycles;
  logic       band_slower;
  logic       band_decided;
  logic       band_beyond;
  logic [5:0] band_bit;
  logic [5:0] band_kept;
  logic [7:0] search_fine;
  logic [5:0] next_trial;
  logic [5:0] search_band;

  assign window_edges  = edge_count - window_mark;
  assign window_cycles = {2'd0, cycle - BAND_WINDOW_OPEN};
  assign band_slower   = (window_edges >= window_cycles);   // at or above the target, keep the slower band
  assign band_bit     = (step > BAND_LAST_STEP) ? 6'd0 : 6'b100000 >> step;
  assign band_kept    = band_slower ? band_trial : (band_trial & ~band_bit);
  assign next_trial   = band_kept | (band_bit >> 1);
  assign search_band  = (phase == STATE_BAND) ? next_trial : 6'd32;

  // Over k periods the count is k r rounded either way, whatever the phase at the mark.
  // A count above k therefore proves the ring fast, and one at k - 2 or below proves it
  // slow by more than 1/k, which the full window would also have found. The window closes
  // on such a count, which cuts the steps far from the target to a few periods. The range
  // check takes the full window, because it needs the detector's sign as well.
  assign band_decided = (cycle == BAND_WINDOW_CLOSE) ||
                        (step != BAND_CHECK_STEP && cycle > BAND_WINDOW_OPEN && cycle < BAND_WINDOW_CLOSE &&
                         (window_edges > window_cycles || window_edges + 8'd2 <= window_cycles));

  // A search that ends in band 63 or 0 counts once more at the end code of that band
  // (fine 192 or 0). Still too fast at the slowest code, or too slow at the fastest,
  // means the target is outside the range. The fine search cannot tell this, because
  // its phase wraps when the frequency is far off.
  //
  // A count of exactly 32 leaves the sign open from about 69 ps a cycle fast to 54 ps
  // slow, which at N = 8 is more than a band at the slow end of the range. Within that
  // span the phase after 30 periods, offset + 30 dT, stays inside half a reference period,
  // so at band 63 the detector's sign decides: early means faster than the target by more
  // than offset/30. At band 0 the count alone decides, because a late sign there cannot
  // tell a slow DCO from a fast one that has not yet taken up the restart's late offset.
  logic       check_early;
  logic       count_exact;

  assign count_exact  = (window_edges == SEARCH_EDGES);
  assign band_beyond  = (band_trial == 6'd63) ? (band_slower && !(count_exact && !check_early)) :
                                                !band_slower;

  logic [7:0]  trial_scale;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [19:0] lead_product;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [11:0] search_lead;
  logic [12:0] search_sum;

  /* verilator lint_off UNUSEDSIGNAL */
  logic [9:0]  trial_scale_fine;
  logic [9:0]  run_scale_fine;
  /* verilator lint_on UNUSEDSIGNAL */

  nosgear_band_scale trial_band_scale (
    .band(search_band), .divide_ratio, .scale_n16, .scale_table, .band_scale,
    .scale(trial_scale), .scale_fine(trial_scale_fine)
  );

  assign lead_product = trial_scale * band_lead_weight(divide_ratio);
  assign search_lead  = lead_product[19:8];
  assign search_sum   = {5'd0, (8'd192 - band_step) >> 1} + {1'b0, search_lead};
  assign search_fine  = (search_sum > 13'd192) ? FINE_TOP : search_sum[7:0];

  // FINE DECISION
  logic [9:0] fine_sum;
  logic [7:0] fine_moved;
  logic       fine_top;
  logic       fine_bottom;

  // A late run that sat on fine 0 only says the target is below the shift, so it leaves
  // the search code where it is.
  assign fine_sum    = early        ? {2'd0, fine_trial} + {2'd0, fine_step(step)} :
                       run_clamped  ? {2'd0, fine_trial} :
                                      {2'd0, fine_trial} - {2'd0, fine_step(step)};
  assign fine_moved  = fine_sum[9] ? 8'd0 : (fine_sum > {2'd0, FINE_TOP}) ? FINE_TOP : fine_sum[7:0];
  assign fine_top    = (fine_moved == FINE_TOP);
  assign fine_bottom = (fine_moved == 8'd0);

  // STEP MEASUREMENT
  // After step MEASURE_AFTER_STEP the search code lies within about 10 LSB of the target.
  // The search then moves to the neighbouring band on the side where the target should lie
  // in both bands, searches there from MEASURE_START_STEP away with steps
  // MEASURE_FIRST_STEP to MEASURE_LAST_STEP, and goes on with the remaining steps in its own
  // band, or in the neighbour if that holds the target more than 16 LSB farther from the
  // rails. Only the band that runs those steps gets an exact code, so the neighbour is taken
  // only where it clearly helps. The first estimate of the band step, from the coarse code,
  // already sets dt for those steps, and the final code gives the second. A second search,
  // or a search in band 0 or 63, which the range check has already lengthened, measures
  // nothing.
  // The band step spans about 66 to 160 LSB over the corners and the crossings of the
  // specification's ranges. The neighbour's search starts 118 LSB away, the middle of that
  // span, and its steps of 28, 20, 14, 10 and 7 LSB reach 79 LSB either way, so with the
  // search code up to 10 LSB from the target it finds steps of about 50 to 185 LSB.
  localparam logic [3:0] MEASURE_AFTER_STEP = 4'd4;
  localparam logic [3:0] MEASURE_FIRST_STEP = 4'd1;
  localparam logic [3:0] MEASURE_LAST_STEP  = 4'd5;
  localparam logic [7:0] MEASURE_START_STEP = 8'd118;
  localparam logic [7:0] MEASURE_MARGIN     = 8'd3;
  // Runs below their offset shift sit on fine 0 and cannot reach a target near code 0, so
  // the slower neighbour is taken only for a code well above the middle.
  localparam logic [7:0] MEASURE_UP_CODE    = 8'd112;

  logic       measuring;
  logic       measured;
  logic       measure_up;               // the neighbour is the next slower band
  logic [5:0] home_band;
  logic [7:0] home_code;
  logic       home_clamped;             // the last run in the search's own band sat on fine 0
  logic       measuring_next;
  logic       measured_next;

  logic       measure_start;
  logic       measure_end;
  logic       neighbour_up;
  logic [5:0] neighbour_band;
  logic [7:0] neighbour_code;
  logic [8:0] neighbour_sum;
  logic [7:0] measured_step;
  logic       neighbour_rail;
  logic       stay_neighbour;
  logic [7:0] home_margin;
  logic [7:0] neighbour_margin;
  logic [5:0] last_band;
  logic [7:0] last_code;
  logic [7:0] other_code;               // the target's code in the other band
  logic       measure_bounded;          // the neighbour search ended on its rail
  logic [7:0] final_step;
  logic       final_calibrate;

  assign measure_start  = (phase == STATE_FINE) && step == MEASURE_AFTER_STEP && !measure_disable &&
                          !measuring && !measured && !second_search && band != 6'd0 && band != 6'd63;
  assign measure_end    = (phase == STATE_FINE) && measuring && step == MEASURE_LAST_STEP;

  assign neighbour_up   = (band == 6'd0) || (band != 6'd63 && fine_moved >= MEASURE_UP_CODE);
  assign neighbour_band = neighbour_up ? band + 6'd1 : band - 6'd1;
  assign neighbour_sum  = neighbour_up ? {1'b0, fine_moved} - {1'b0, MEASURE_START_STEP} :
                                         {1'b0, fine_moved} + {1'b0, MEASURE_START_STEP};
  assign neighbour_code = (neighbour_up && neighbour_sum[8]) ? 8'd0 :
                          (neighbour_sum > {1'b0, FINE_TOP}) ? FINE_TOP : neighbour_sum[7:0];

  assign measured_step  = measure_up ? ((fine_moved < home_code) ? home_code - fine_moved : 8'd0) :
                                       ((fine_moved > home_code) ? fine_moved - home_code : 8'd0);
  // A run held at fine 0 below its search code cannot reach the target, so it counts as
  // the rail.
  assign neighbour_rail = measure_up ? (run_clamped || fine_moved <= MEASURE_MARGIN) :
                                       (fine_moved >= FINE_TOP - MEASURE_MARGIN);
  assign final_calibrate = measured && !second_search;
  assign final_step      = (fine_moved > other_code) ? fine_moved - other_code : other_code - fine_moved;

  // A neighbour search that ended on its rail, or on fine 0 below its shift, gives only a
  // lower bound on the step, often far below it. The estimate is then taken halfway from the
  // bound to RAIL_CEILING, near the largest step at the locked corners, because the bound
  // alone would leave the first hop short by tens of LSB. A home code on its rail leaves the
  // distance within a few LSB of the step, and the distance is taken.
  localparam logic [8:0] RAIL_CEILING = 9'd150;

  logic [7:0] rail_bound;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [8:0] rail_sum;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [7:0] rail_estimate;

  assign rail_bound      = measure_end ? measured_step : final_step;
  assign rail_sum        = {1'b0, rail_bound} + RAIL_CEILING;
  assign rail_estimate   = ({1'b0, rail_bound} >= RAIL_CEILING) ? rail_bound : rail_sum[8:1];
  assign step_calibrated = measure_end ? (neighbour_rail ? rail_estimate : measured_step) :
                                         (measure_bounded ? rail_estimate : final_step);

  assign home_margin      = (home_code < FINE_START) ? home_code : FINE_TOP - home_code;
  assign neighbour_margin = (fine_moved < FINE_START) ? fine_moved : FINE_TOP - fine_moved;
  assign stay_neighbour   = !neighbour_rail && (home_clamped || {1'b0, neighbour_margin} > {1'b0, home_margin} + 9'd16);
  assign last_band        = stay_neighbour ? band : home_band;
  assign last_code        = stay_neighbour ? fine_moved : home_code;

  // FINE RUN CODE
  logic [5:0]  current_periods;          // length of the run in progress
  logic [5:0]  run_length;
  logic [5:0]  run_band;
  logic [7:0]  run_search;
  logic [3:0]  run_step;
  logic [7:0]  run_scale;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [19:0] run_product;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [11:0] run_shift;
  logic        run_below;
  logic [7:0]  run_fine;

  assign run_step    = measure_start ? MEASURE_FIRST_STEP :
                       measure_end   ? MEASURE_AFTER_STEP + 4'd1 :
                       (phase == STATE_FINE && step != FINE_LAST_STEP) ? step + 4'd1 : 4'd0;
  assign run_search  = measure_start ? neighbour_code :
                       measure_end   ? last_code :
                       (phase == STATE_FINE && step != FINE_LAST_STEP) ? fine_moved : FINE_START;
  assign run_band    = (phase == STATE_BAND) ? band_kept :
                       measure_start ? neighbour_band :
                       measure_end   ? last_band :
                       (phase == STATE_FINE && step == FINE_LAST_STEP) ? (fine_top ? band + 6'd1 : band - 6'd1) :
                       band;

  nosgear_band_scale run_band_scale (
    .band(run_band), .divide_ratio, .scale_n16, .scale_table, .band_scale,
    .scale(run_scale), .scale_fine(run_scale_fine)
  );

  assign run_length  = run_periods(run_step, run_scale, divide_ratio);
  assign run_product = run_scale * offset_weight(run_length, divide_ratio);
  assign run_shift   = run_product[19:8];
  assign run_below   = ({4'd0, run_search} < run_shift);
  assign run_fine    = run_below ? 8'd0 : 8'({4'd0, run_search} - run_shift);

  // STORED CODE
  assign store_band = band;
  assign store_fine = 8'((held_level + 12'd8) >> 4);

  // HOP SHIFT
  // The N in force is the one whose modulus the divider holds.
  logic [4:0]         ratio_in_force;
  logic signed [5:0]  ratio_change;
  logic [9:0]         hop_scale;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0]         hop_scale_coarse;
  logic signed [25:0] hop_product;
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [15:0] hop_shift;

  assign ratio_in_force = modulus_setting[4] ? 5'd16 : {2'b01, modulus_setting[2:0]};
  assign ratio_change   = $signed({1'b0, divide_ratio}) - $signed({1'b0, ratio_in_force});

  nosgear_band_scale hop_band_scale (
    .band(slot_band), .divide_ratio, .scale_n16, .scale_table, .band_scale,
    .scale(hop_scale_coarse), .scale_fine(hop_scale)
  );

  // At most 8 * 1023 * 972 / 256, within 16 bits.
  assign hop_product = ratio_change * $signed({1'b0, hop_scale}) * $signed({1'b0, hop_weight(divide_ratio)});
  assign hop_shift   = hop_product[23:8];

  // EVENTS
  logic running;
  logic timeout;
  logic repeated_loss;
  logic hop_slip;
  logic hop;
  logic cold_start;

  assign running       = (phase == STATE_ACQUIRE || phase == STATE_HOP || phase == STATE_LOCK);

  // Codes set by a preset are not searched again on their own.
  assign timeout       = !preset_codes && (phase == STATE_ACQUIRE || phase == STATE_HOP) && !lock &&
                         block_end && !block_pass && (blocks + 8'd1 >= acquire_blocks);
  assign repeated_loss = !preset_codes && (phase == STATE_LOCK) && !lock &&
                         (losses + 8'd1 >= loss_limit);

  // Good stored codes start a hop within a few tens of picoseconds and a fraction of an
  // LSB, so the divided clock never slips a whole reference cycle before lock. A slip
  // after a hop means the DCO has moved since the codes were stored, and the codes are
  // cleared at once instead of after acquire_blocks failed blocks.
  assign hop_slip      = !preset_codes && (phase == STATE_HOP) && !lock && slip;

  // While locked, a level write to a slot with stored codes hops on the next edge with no
  // restart. Any other level write takes the cold path at the new N.
  assign hop        = level_change && running && lock && slot_valid;
  assign cold_start = !preset_load && (phase == STATE_RESET || timeout || repeated_loss || hop_slip ||
                                       (level_change && !hop));

  // NEXT STATE
  always_comb begin
    phase_next         = phase;
    step_next          = step;
    cycle_next         = cycle;
    band_trial_next    = band_trial;
    fine_trial_next    = fine_trial;
    second_search_next = second_search;
    window_mark_next   = window_mark;
    blocks_next        = blocks;
    losses_next        = losses;
    held_cycles_next   = held_cycles;
    en_next            = en;
    restart_next       = restart;
    ratio_load         = 1'b0;
    cal_fail_next      = cal_fail;
    preset_codes_next  = preset_codes;
    measuring_next     = measuring;
    measured_next      = measured;
    step_calibrate     = 1'b0;

    filter_run   = running;
    filter_load  = 1'b0;
    load_band    = band;
    load_fine    = {fine_trial, 4'd0};
    load_shift   = '0;
    store_write  = 1'b0;
    store_clear  = 1'b0;

    case (phase)
      STATE_BAND:
        if (!en) begin
          en_next      = 1'b1;
          restart_next = 1'b0;
          cycle_next   = '0;
        end else begin
          cycle_next = cycle + 6'd1;
          if (cycle == BAND_WINDOW_OPEN)
            window_mark_next = edge_count;
          if (band_decided) begin
            en_next      = 1'b0;
            restart_next = 1'b1;
            filter_load  = 1'b1;
            if (step == BAND_CHECK_STEP && band_beyond) begin
              // Target outside the DCO range: the ring keeps the end codes.
              en_next       = 1'b1;
              restart_next  = 1'b0;
              filter_load   = 1'b0;
              phase_next    = STATE_FAIL;
              cal_fail_next = 1'b1;
            end else if (step == BAND_LAST_STEP && (band_kept == 6'd63 || band_kept == 6'd0)) begin
              step_next       = BAND_CHECK_STEP;
              band_trial_next = band_kept;
              load_band       = band_kept;
              load_fine       = (band_kept == 6'd0) ? 12'd0 : {FINE_TOP, 4'd0};
            end else if (step >= BAND_LAST_STEP) begin
              phase_next      = STATE_FINE;
              step_next       = '0;
              fine_trial_next = FINE_START;
              load_band       = band_kept;
              load_fine       = {run_fine, 4'd0};
            end else begin
              step_next       = step + 4'd1;
              band_trial_next = next_trial;
              load_band       = next_trial;
              load_fine       = {search_fine, 4'd0};
            end
          end
        end

      STATE_FINE:
        if (!en) begin
          en_next      = 1'b1;
          restart_next = 1'b0;
          cycle_next   = '0;
        end else begin
          cycle_next = cycle + 6'd1;
          if (cycle == current_periods + 6'd1) begin
            filter_load = 1'b1;
            load_fine   = {fine_moved, 4'd0};
            if (measure_start) begin
              en_next         = 1'b0;
              restart_next    = 1'b1;
              step_next       = MEASURE_FIRST_STEP;
              fine_trial_next = neighbour_code;
              measuring_next  = 1'b1;
              load_band       = run_band;
              load_fine       = {run_fine, 4'd0};
            end else if (measure_end) begin
              en_next         = 1'b0;
              restart_next    = 1'b1;
              step_next       = MEASURE_AFTER_STEP + 4'd1;
              fine_trial_next = last_code;
              measuring_next  = 1'b0;
              measured_next   = 1'b1;
              step_calibrate  = 1'b1;
              load_band       = run_band;
              load_fine       = {run_fine, 4'd0};
            end else if (step != FINE_LAST_STEP) begin
              en_next         = 1'b0;
              restart_next    = 1'b1;
              step_next       = step + 4'd1;
              fine_trial_next = fine_moved;
              load_fine       = {run_fine, 4'd0};
            end else if ((fine_top && band == 6'd63) || (fine_bottom && band == 6'd0)) begin
              // Target outside the DCO range: the ring keeps the rail codes.
              phase_next    = STATE_FAIL;
              cal_fail_next = 1'b1;
            end else if ((fine_top || fine_bottom) && !second_search) begin
              en_next            = 1'b0;
              restart_next       = 1'b1;
              step_next          = '0;
              second_search_next = 1'b1;
              fine_trial_next    = FINE_START;
              load_band          = run_band;
              load_fine          = {run_fine, 4'd0};
            end else begin
              // The last run goes on into the wide gear without a restart.
              phase_next     = STATE_ACQUIRE;
              blocks_next    = '0;
              step_calibrate = final_calibrate;
            end
          end
        end

      STATE_ACQUIRE, STATE_HOP:
        if (lock) begin
          phase_next       = STATE_LOCK;
          held_cycles_next = '0;
        end else if (block_end && !block_pass) begin
          blocks_next = blocks + 8'd1;
        end

      STATE_LOCK:
        if (!lock) begin
          phase_next  = STATE_ACQUIRE;
          blocks_next = '0;
          losses_next = losses + 8'd1;
        end else begin
          if (held_cycles == LOSS_CLEAR_CYCLES)
            losses_next = '0;
          else
            held_cycles_next = held_cycles + 11'd1;
          if (block_end && block_pass)
            store_write = 1'b1;
        end

      default: ;   // STATE_RESET and STATE_FAIL wait for a cold start
    endcase

    if (hop) begin
      phase_next        = STATE_HOP;
      measuring_next    = 1'b0;
      preset_codes_next = 1'b0;
      losses_next       = '0;
      ratio_load  = 1'b1;
      filter_load = 1'b1;
      load_band   = slot_band;
      load_fine   = {slot_fine, 4'd0};
      load_shift  = hop_shift;
      blocks_next = '0;
      store_write = 1'b0;
    end

    // Codes that failed to lock or lost it again and again are stale.
    if (cold_start) begin
      store_clear        = timeout || repeated_loss || hop_slip;
      preset_codes_next  = 1'b0;
      phase_next         = STATE_BAND;
      step_next          = '0;
      band_trial_next    = 6'd32;
      second_search_next = 1'b0;
      measuring_next     = 1'b0;
      measured_next      = 1'b0;
      losses_next        = '0;
      en_next            = 1'b0;
      restart_next       = 1'b1;
      ratio_load         = 1'b1;
      cal_fail_next      = 1'b0;
      filter_load        = 1'b1;
      load_band          = 6'd32;
      load_fine          = {search_fine, 4'd0};
      load_shift         = '0;
      store_write        = 1'b0;
    end

    if (preset_load) begin
      phase_next    = STATE_ACQUIRE;
      preset_codes_next = 1'b1;
      measuring_next    = 1'b0;
      blocks_next   = '0;
      losses_next   = '0;
      en_next       = 1'b1;
      restart_next  = 1'b0;
      ratio_load    = 1'b1;
      cal_fail_next = 1'b0;
      filter_load   = 1'b1;
      load_band     = preset_band;
      load_fine     = preset_fine;
      load_shift    = '0;
      store_write   = 1'b0;
      store_clear   = 1'b0;
    end

    if (filter_load)
      filter_run = 1'b0;
  end

  assign detect_clear = !running || filter_load;
  assign pull_in      = (pull_in_count != '0);
  assign {ext, p}     = modulus_setting;
  assign state        = (phase == STATE_LOCK && gear) ? STATE_TRACK : phase;

  // STATE REGISTERS
  // p and ext come straight from flops, so the divider never sees a decode glitch when N changes.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase         <= STATE_RESET;
      step          <= '0;
      cycle         <= '0;
      band_trial    <= 6'd32;
      fine_trial    <= FINE_START;
      second_search <= 1'b0;
      window_mark   <= '0;
      blocks        <= '0;
      losses        <= '0;
      held_cycles   <= '0;
      en            <= 1'b0;
      restart       <= 1'b1;
      modulus_setting <= 5'b10000;
      cal_fail      <= 1'b0;
      preset_codes  <= 1'b0;
      run_clamped   <= 1'b0;
      current_periods <= '0;
      pull_in_count <= '0;
      check_early   <= 1'b0;
      measuring     <= 1'b0;
      measured      <= 1'b0;
      measure_up    <= 1'b0;
      home_band     <= '0;
      home_code     <= '0;
      home_clamped  <= 1'b0;
      other_code    <= '0;
      measure_bounded <= 1'b0;
    end else begin
      phase         <= phase_next;
      step          <= step_next;
      cycle         <= cycle_next;
      band_trial    <= band_trial_next;
      fine_trial    <= fine_trial_next;
      second_search <= second_search_next;
      window_mark   <= window_mark_next;
      blocks        <= blocks_next;
      losses        <= losses_next;
      held_cycles   <= held_cycles_next;
      en            <= en_next;
      restart       <= restart_next;
      cal_fail      <= cal_fail_next;
      preset_codes  <= preset_codes_next;
      measuring     <= measuring_next;
      measured      <= measured_next;
      if (measure_start && filter_load) begin
        measure_up <= neighbour_up;
        home_band  <= band;
        home_code    <= fine_moved;
        home_clamped <= run_clamped;
      end
      if (measure_end && filter_load) begin
        other_code    <= stay_neighbour ? home_code : fine_moved;
        measure_bounded <= neighbour_rail;
      end
      if (filter_load) begin
        run_clamped     <= run_below;
        current_periods <= run_length;
      end
      if (phase == STATE_BAND && cycle == BAND_SIGN_CYCLE)
        check_early <= early;
      if (phase == STATE_FINE && phase_next == STATE_ACQUIRE)
        pull_in_count <= PULL_IN_CYCLES;
      else if (phase_next != STATE_ACQUIRE)
        pull_in_count <= '0;
      else if (pull_in_count != '0)
        pull_in_count <= pull_in_count - 7'd1;
      if (ratio_load)
        modulus_setting <= {ratio_ext, ratio_p};
    end
  end

endmodule
