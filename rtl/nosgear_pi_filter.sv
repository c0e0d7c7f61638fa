// Two-gear proportional-integral filter with band-scaled gains and a band hop at the fine rails.
module nosgear_pi_filter (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             early,           // 1 raises the fine code
  input  logic             gear,            // 1 = tracking
  input  logic             run,             // 0 holds the codes
  input  logic             pull_in,         // wide gear at the pull-in gains
  input  logic             shift_disable,
  input  logic             load,
  input  logic [5:0]       load_band,
  input  logic [11:0]      load_fine,       // 1/16 LSB, at most 3072

  input  logic [7:0]       kp_wide,
  input  logic [11:0]      ki_wide,
  input  logic [7:0]       kp_track,
  input  logic [11:0]      ki_track,
  input  logic [7:0]       kp_pull,
  input  logic [11:0]      ki_pull,
  input  logic [7:0]       band_step,
  input  logic [7:0][7:0]  band_scale,

  output logic [5:0]       band,
  output logic [11:0]      level,           // to the sigma-delta, 1/16 LSB
  output logic [11:0]      held_level,      // integrator alone, 1/16 LSB
  output logic             rail
);

  // The integrator and the proportional path are kept in 1/4096 LSB so that
  // the tracking gear's 1/128 LSB a cycle survives a band scale below unity.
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
  logic [5:0]              band_next;
  logic                    rail_next;

  // GAINS
  logic [7:0]  kp;
  logic [11:0] ki;
  logic [7:0]  scale;
  logic [15:0] kp_scaled;          // 1/256 LSB
  /* verilator lint_off UNUSEDSIGNAL */
  logic [19:0] ki_scaled;          // 1/65536 LSB
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [WIDTH-1:0] kp_step;
  logic signed [WIDTH-1:0] ki_step;

  logic [7:0]  hop_settle;
  logic        boost;
  logic        hop_wide;

  // The band-step register misses the DCO's own step by a few LSB, more than the tracking
  // gear can take up within its run limit. After a band hop the filter therefore runs the
  // pull-in gains for 64 cycles and then the wide gear's for 128, in either gear, unless
  // shifting is disabled. The wide stage brings the integrator back to within a fraction
  // of an LSB, which the tracking gear needs to take over without a long run.
  localparam logic [7:0] HOP_SETTLE_CYCLES = 8'd192;
  localparam logic [7:0] HOP_WIDE_CYCLES   = 8'd128;

  assign boost    = (hop_settle > HOP_WIDE_CYCLES) || (pull_in && !gear);
  assign hop_wide = (hop_settle != '0);
  assign kp       = boost ? kp_pull : (gear && !hop_wide) ? kp_track : kp_wide;
  assign ki       = boost ? ki_pull : (gear && !hop_wide) ? ki_track : ki_wide;
  assign scale    = band_scale[band[5:3]];

  assign kp_scaled = kp * scale;
  assign ki_scaled = ki * scale;
  assign kp_step   = $signed({4'd0, kp_scaled, 4'd0});
  assign ki_step   = $signed({8'd0, ki_scaled[19:4]});

  assign integrator_sum = early ? integrator + ki_step : integrator - ki_step;

  // BAND STEP LEARNED IN TRACKING
  // The DCO's own band step runs from about 111 to 135 fine LSB over bands and corners, so
  // the register is only the starting value. A hop made in the tracking gear starts a
  // settle window, and at its end the integrator's move since the hop, which is the error
  // of the step used, corrects the step for the next hop. A new register value starts
  // the estimate again.
  logic signed [WIDTH-1:0] step_estimate;
  logic [7:0]              step_seed;
  logic signed [WIDTH-1:0] hop_integrator;
  logic                    hop_rising;
  logic                    hop_learn;
  logic signed [WIDTH-1:0] step_error;
  logic signed [WIDTH-1:0] step_learned;

  assign band_offset  = step_estimate;
  assign step_error   = integrator - hop_integrator;
  assign step_learned = hop_rising ? step_estimate - step_error : step_estimate + step_error;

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
      level = load_fine;
    else if (run)
      level = output_level;
    else
      level = held_level;
  end

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator <= FINE_TOP >>> 1;
      band       <= 6'd32;
      rail       <= 1'b0;
      hop_settle     <= '0;
      hop_learn      <= 1'b0;
      hop_rising     <= 1'b0;
      hop_integrator <= '0;
    end else if (load) begin
      integrator <= $signed({4'd0, load_fine, 8'd0});
      band       <= load_band;
      rail       <= 1'b0;
      hop_settle <= '0;
      hop_learn  <= 1'b0;
    end else if (!run) begin
      rail       <= 1'b0;
    end else begin
      integrator <= integrator_next;
      band       <= band_next;
      rail       <= rail_next;
      if (band_next != band && !shift_disable) begin
        hop_settle     <= HOP_SETTLE_CYCLES;
        hop_learn      <= gear;
        hop_rising     <= (band_next > band);
        hop_integrator <= integrator_next;
      end else if (hop_settle != '0) begin
        hop_settle <= hop_settle - 8'd1;
      end
    end
  end

  // The estimate is corrected on the last edge of the settle window, and only for a hop
  // made in the tracking gear, where the loop had the frequency before the hop. It stays
  // within the register's 0 to 192 LSB.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step_seed     <= 8'd0;
      step_estimate <= '0;
    end else if (band_step != step_seed) begin
      step_seed     <= band_step;
      step_estimate <= $signed({4'd0, band_step, 12'd0});
    end else if (run && !load && hop_settle == 8'd1 && hop_learn) begin
      if (step_learned < 0)
        step_estimate <= '0;
      else if (step_learned > FINE_TOP)
        step_estimate <= FINE_TOP;
      else
        step_estimate <= step_learned;
    end
  end

endmodule
