// Two-gear proportional-integral filter with scaled gains, a band hop at the fine rails and a level hop's phase shift.
module nosgear_pi_filter #(
  parameter logic [7:0] STEP_RESET = 8'd129
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             early,           // 1 raises the fine code
  input  logic             gear,            // 1 = tracking
  input  logic             run,             // 0 holds the codes
  input  logic             pull_in,         // after the searches: the pull-in gains, in either gear
  input  logic             load,
  input  logic [5:0]       load_band,
  input  logic [11:0]      load_fine,       // 1/16 LSB, at most 3072
  input  logic signed [15:0] load_shift,    // 1/16 LSB cycles, taken with load

  input  logic [7:0]       kp_wide,
  input  logic [11:0]      ki_wide,
  input  logic [7:0]       kp_track,
  input  logic [11:0]      ki_track,
  input  logic [7:0]       kp_pull,
  input  logic [11:0]      ki_pull,
  input  logic [7:0]       band_step,       // seed of the step estimate
  input  logic             band_step_written,
  input  logic [4:0]       divide_ratio,
  input  logic [7:0]       scale_n16,
  input  logic             scale_table,
  input  logic [7:0][7:0]  band_scale,
  input  logic             lock,
  input  logic             step_calibrate,  // calibration measured the step
  input  logic [7:0]       step_calibrated,

  output logic [5:0]       band,
  output logic [11:0]      level,           // to the sigma-delta, 1/16 LSB
  output logic [11:0]      held_level,      // integrator alone, 1/16 LSB
  output logic             rail,
  output logic [7:0]       step_estimate_lsb
);

  // The integrator and the proportional path are kept in 1/4096 LSB so that
  // the tracking gear's 1/128 LSB a cycle survives a gain scale below unity.
  localparam int WIDTH = 24;
  localparam logic signed [WIDTH-1:0] FINE_TOP = 24'sd786432;   // 192 LSB

  logic signed [WIDTH-1:0] integrator;
  logic signed [WIDTH-1:0] integrator_sum;
  logic signed [WIDTH-1:0] integrator_hop;
  logic signed [WIDTH-1:0] integrator_next;
  logic signed [WIDTH-1:0] band_offset;
  logic signed [WIDTH-1:0] output_sum;
  // Only the 1/16 LSB bits of the clamped sum go on.
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [WIDTH-1:0] output_clamped;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [11:0]             output_level;
  logic [11:0]             base_level;      // the level before the hop shift
  logic signed [15:0]      shift_due;
  logic signed [15:0]      shift_pay;
  logic signed [15:0]      shift_left;
  logic [4:0]              shift_count;
  // Never negative nor above 3072, so only the low 12 bits go on.
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [15:0]      shift_level;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [5:0]              band_next;
  logic                    rail_next;

  // GAINS
  logic [7:0]  kp;
  logic [11:0] ki;
  logic [7:0]  kp_select;
  logic [11:0] ki_select;
  logic [9:0]  scale /* verilator public_flat_rd */;   // 1/64, registered
  logic [9:0]  scale_next;
  logic [17:0] kp_scaled;          // 1/1024 LSB
  /* verilator lint_off UNUSEDSIGNAL */
  logic [21:0] ki_scaled;          // 1/262144 LSB
  logic [7:0]  scale_coarse;
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [WIDTH-1:0] kp_step;
  logic signed [WIDTH-1:0] ki_step;

  logic [7:0]  hop_settle;
  logic        boost;
  logic        hop_wide;

  // The step estimate can miss the DCO's own step by a few LSB, more than the tracking gear
  // can take up within its run limit. After a band hop the filter therefore runs the
  // pull-in gains for 64 cycles and then the wide gear's for 128, in either gear and with
  // shifting disabled too. The wide stage brings the integrator back to within a fraction
  // of an LSB, which the tracking gear needs to take over without a long run. These stages,
  // and the pull-in after the searches, take up an error that the hop or the searches left,
  // and the gear selects the gains outside them: with shifting disabled the tracking gear's
  // gains alone could not close those errors, and the loop never locked.
  localparam logic [7:0] HOP_SETTLE_CYCLES = 8'd192;
  localparam logic [7:0] HOP_WIDE_CYCLES   = 8'd128;

  assign boost    = (hop_settle > HOP_WIDE_CYCLES) || pull_in;
  assign hop_wide = (hop_settle != '0);
  assign kp_select = boost ? kp_pull : (gear && !hop_wide) ? kp_track : kp_wide;
  assign ki_select = boost ? ki_pull : (gear && !hop_wide) ? ki_track : ki_wide;

  // GAIN TAPER
  // A fall in the selected gains is taken in halving stages of TAPER_CYCLES cycles each,
  // from half the gains left. Each stage's proportional step covers what the stage before it
  // leaves in the integrator and in the phase. One step from the pull-in gains straight to
  // the tracking gear's left the integrator a few pull-in steps off, more than the tracking
  // proportional step, and the phase ran out of the window before the tracking integrator
  // caught up. A rise in the gains acts at once.
  localparam int TAPER_CYCLES = 8;

  logic [7:0]  kp_floor;
  logic [11:0] ki_floor;
  logic [$clog2(TAPER_CYCLES)-1:0] taper_count;
  logic        tapering;

  assign tapering = (kp_select < kp_floor) || (ki_select < ki_floor);
  assign kp       = (kp_floor > kp_select) ? kp_floor : kp_select;
  assign ki       = (ki_floor > ki_select) ? ki_floor : ki_select;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      kp_floor    <= '0;
      ki_floor    <= '0;
      taper_count <= '0;
    end else if (load || !tapering) begin
      kp_floor    <= load ? '0 : kp_select >> 1;
      ki_floor    <= load ? '0 : ki_select >> 1;
      taper_count <= '0;
    end else begin
      taper_count <= taper_count + 1'b1;
      if (taper_count == '1) begin
        kp_floor <= kp_floor >> 1;
        ki_floor <= ki_floor >> 1;
      end
    end
  end

  // The scale is registered, so the multiplies stay off the integrator's path. The table
  // takes the band in force, or the band loaded.
  logic [5:0] scale_band;

  assign scale_band = load ? load_band : band;

  nosgear_band_scale gain_scale (
    .band(scale_band), .divide_ratio, .scale_n16, .scale_table, .band_scale,
    .scale(scale_coarse), .scale_fine(scale_next)
  );

  assign kp_scaled = kp * scale;
  assign ki_scaled = ki * scale;
  assign kp_step   = $signed({4'd0, kp_scaled, 2'd0});
  assign ki_step   = $signed({8'd0, ki_scaled[21:6]});

  assign integrator_sum = early ? integrator + ki_step : integrator - ki_step;

  // BAND STEP ESTIMATE
  // The DCO's band step spreads about 2 to 1 over corners. The register seeds the estimate,
  // calibration replaces it with the measured step, and a hop made in lock refines it: the
  // integrator's move over the hop's settle window is the error of the step used. A hop
  // counts only if it was made in lock and the result stays within STEP_LEARN_RANGE of the
  // calibrated step, so that a phase step that drives a hop cannot teach a wrong step. A
  // step error of more than a few LSB drops lock at the hop. The move is then taken on the
  // first locked cycle after the window, when the integrator has settled in the new band,
  // because otherwise the step that lost lock would never be corrected.
  localparam logic signed [WIDTH-1:0] STEP_LEARN_RANGE = 24'sd163840;  // 40 LSB

  logic signed [WIDTH-1:0] step_estimate;
  logic signed [WIDTH-1:0] step_reference;   // calibrated or written step
  logic signed [WIDTH-1:0] hop_integrator;
  logic                    hop_rising;
  logic                    hop_learn;
  logic                    hop_pending;      // hop made in lock, not yet learned
  logic signed [WIDTH-1:0] step_error;
  logic signed [WIDTH-1:0] step_learned;
  logic signed [WIDTH-1:0] step_distance;
  // Only the whole-LSB bits of the rounded estimate go on.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [WIDTH-1:0]        step_rounded;
  /* verilator lint_on UNUSEDSIGNAL */

  assign band_offset   = step_estimate;
  assign step_error    = integrator - hop_integrator;
  assign step_learned  = hop_rising ? step_estimate - step_error : step_estimate + step_error;
  assign step_distance = step_learned - step_reference;
  assign step_rounded  = step_estimate + 24'sd2048;
  assign step_estimate_lsb = step_rounded[19:12];

  // INTEGRATOR AND BAND HOP
  // The band hops as soon as this decision's proportional step would be clamped at a fine
  // rail. Hopping only when the integrator itself crossed the rail left the loop for tens of
  // cycles with a one-sided proportional path, and a slow drift then ran one sign past the
  // tracking gear's run limit. The compensated integrator is clamped to the fine range as
  // well, so that a band step near the full fine range cannot leave it past the opposite
  // rail.
  logic hop_up;
  logic hop_down;

  assign hop_up   = early && (integrator_sum > FINE_TOP - kp_step);
  assign hop_down = !early && (integrator_sum < kp_step);

  always_comb begin
    integrator_hop  = integrator_sum;
    integrator_next = integrator_sum;
    band_next       = band;
    rail_next       = 1'b0;

    if (band == 6'd63 && integrator_sum > FINE_TOP) begin
      integrator_next = FINE_TOP;
      rail_next       = 1'b1;
    end else if (band == 6'd0 && integrator_sum < 0) begin
      integrator_next = '0;
      rail_next       = 1'b1;
    end else if (hop_up && band != 6'd63) begin
      integrator_hop  = integrator_sum - band_offset;
      integrator_next = (integrator_hop < 0) ? '0 : integrator_hop;
      band_next       = band + 6'd1;
    end else if (hop_down && band != 6'd0) begin
      integrator_hop  = integrator_sum + band_offset;
      integrator_next = (integrator_hop > FINE_TOP) ? FINE_TOP : integrator_hop;
      band_next       = band - 6'd1;
    end
  end

  // PROPORTIONAL PATH
  always_comb begin
    output_sum = early ? integrator_next + kp_step : integrator_next - kp_step;
    if (output_sum > FINE_TOP)
      output_clamped = FINE_TOP;
    else if (output_sum < 0)
      output_clamped = '0;
    else
      output_clamped = output_sum;
  end

  assign held_level   = integrator[19:8];
  assign output_level = output_clamped[19:8];

  always_comb begin
    if (load)
      base_level = load_fine;
    else if (run)
      base_level = output_level;
    else
      base_level = held_level;
  end

  // HOP SHIFT
  // A level hop hands over the phase by which its first divided edge will be late, in
  // 1/16 LSB cycles at the new N (negative for early). The level runs that much lower (higher
  // for early) from the load on, by at most SHIFT_STEP a cycle and never past a fine rail,
  // until it is paid or SHIFT_CYCLES cycles have passed; what a rail held back is then left to
  // the loop. The integrator does not take it, because the error is of phase, not frequency.
  localparam logic signed [15:0] SHIFT_STEP   = 16'sd768;   // 48 LSB
  localparam logic [4:0]         SHIFT_CYCLES = 5'd16;

  assign shift_due = load ? load_shift : (run && shift_count != '0) ? shift_left : '0;

  always_comb begin
    shift_pay = shift_due;
    if (shift_pay > SHIFT_STEP)
      shift_pay = SHIFT_STEP;
    else if (shift_pay < -SHIFT_STEP)
      shift_pay = -SHIFT_STEP;
    if (shift_pay > $signed({4'd0, base_level}))
      shift_pay = $signed({4'd0, base_level});
    else if (shift_pay < $signed({4'd0, base_level}) - 16'sd3072)
      shift_pay = $signed({4'd0, base_level}) - 16'sd3072;
  end

  assign shift_level = $signed({4'd0, base_level}) - shift_pay;
  assign level       = shift_level[11:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      shift_left  <= '0;
      shift_count <= '0;
    end else if (load) begin
      shift_left  <= load_shift - shift_pay;
      shift_count <= (load_shift == shift_pay) ? '0 : SHIFT_CYCLES - 5'd1;
    end else if (run && shift_count != '0) begin
      shift_left  <= shift_left - shift_pay;
      shift_count <= (shift_left == shift_pay) ? '0 : shift_count - 5'd1;
    end else begin
      shift_count <= '0;
    end
  end

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator <= FINE_TOP >>> 1;
      band       <= 6'd32;
      rail       <= 1'b0;
      hop_settle     <= '0;
      hop_learn      <= 1'b0;
      hop_pending    <= 1'b0;
      hop_rising     <= 1'b0;
      hop_integrator <= '0;
    end else if (load) begin
      integrator <= $signed({4'd0, load_fine, 8'd0});
      band       <= load_band;
      rail       <= 1'b0;
      hop_settle <= '0;
      hop_learn  <= 1'b0;
      hop_pending <= 1'b0;
    end else if (!run) begin
      rail       <= 1'b0;
    end else begin
      integrator <= integrator_next;
      band       <= band_next;
      rail       <= rail_next;
      if (band_next != band) begin
        hop_settle     <= HOP_SETTLE_CYCLES;
        hop_learn      <= lock;
        hop_pending    <= lock;
        hop_rising     <= (band_next > band);
        hop_integrator <= integrator_next;
      end else if (hop_settle != '0) begin
        hop_settle <= hop_settle - 8'd1;
        if (!lock)
          hop_learn <= 1'b0;
      end else if (lock) begin
        hop_pending <= 1'b0;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      scale <= 10'd64;
    else
      scale <= scale_next;
  end

  // STEP UPDATE
  logic step_accepted;
  logic step_relearn;

  assign step_relearn  = run && !load && hop_settle == '0 && hop_pending && !hop_learn && lock;
  assign step_accepted = step_learned >= 0 && step_learned <= FINE_TOP &&
                         step_distance <= STEP_LEARN_RANGE && step_distance >= -STEP_LEARN_RANGE;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step_estimate  <= $signed({4'd0, STEP_RESET, 12'd0});
      step_reference <= $signed({4'd0, STEP_RESET, 12'd0});
    end else if (band_step_written) begin
      step_estimate  <= $signed({4'd0, band_step, 12'd0});
      step_reference <= $signed({4'd0, band_step, 12'd0});
    end else if (step_calibrate) begin
      step_estimate  <= $signed({4'd0, step_calibrated, 12'd0});
      step_reference <= $signed({4'd0, step_calibrated, 12'd0});
    end else if (run && !load && hop_settle == 8'd1 && hop_learn && lock && step_accepted) begin
      step_estimate <= step_learned;
    end else if (step_relearn && step_accepted) begin
      step_estimate <= step_learned;
    end
  end

endmodule
