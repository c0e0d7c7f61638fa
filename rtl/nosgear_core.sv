// Logic of the loop, clocked by the 250 MHz reference.
module nosgear_core (
  input  logic          clk,              // reference
  input  logic          rst_n,
  input  logic          div,
  input  logic          early,            // 1 = divided edge ahead of the reference

  input  logic          reg_write,
  input  logic [5:0]    reg_address,
  input  logic [15:0]   reg_data,

  input  logic          preset_load,
  input  logic [5:0]    preset_band,
  input  logic [11:0]   preset_fine,      // 1/16 LSB

  output logic [5:0]    band,
  output logic [191:0]  fine,
  output logic [7:0]    fine_code,
  output logic          en,
  output logic [3:0]    p,
  output logic          ext,
  output logic          restart,
  output logic          lock,
  output logic          gear,             // 1 = tracking
  output logic          rail,
  output logic          cal_fail,         // target outside the DCO range
  output logic          reg_error,        // an illegal write was refused
  output logic [2:0]    state             // sequencer state
);

  logic [4:0]       divide_ratio;
  logic             level_change;
  logic [7:0]       lock_window;
  logic [7:0]       run_max;
  logic [7:0]       run_max_track;
  logic [7:0]       loss_blocks;
  logic [7:0]       shift_delay;
  logic             shift_disable;
  logic [7:0]       kp_wide;
  logic [11:0]      ki_wide;
  logic [7:0]       kp_track;
  logic [11:0]      ki_track;
  logic [7:0]       band_step;
  logic [7:0][7:0]  band_scale;
  logic [7:0]       scale_n16;
  logic             scale_table;
  logic             measure_disable;
  logic             band_step_written;
  logic [7:0]       step_estimate /* verilator public_flat_rd */;
  logic             step_calibrate;
  logic [7:0]       step_calibrated;
  logic [7:0]       acquire_blocks;
  logic [7:0]       loss_limit;
  logic [7:0]       kp_pull;
  logic [11:0]      ki_pull;
  logic             slot_valid;
  logic [5:0]       slot_band;
  logic [7:0]       slot_fine;

  logic             store_write;
  logic [5:0]       store_band;
  logic [7:0]       store_fine;
  logic             store_clear;

  logic [11:0]      preset_level;
  logic             filter_run;
  logic             pull_in;
  logic             filter_load;
  logic [5:0]       load_band;
  logic [11:0]      load_fine;
  logic signed [15:0] load_shift;
  logic [11:0]      level;
  logic [11:0]      held_level;
  logic [7:0]       code_next;
  logic [191:0]     fine_next;
  logic [7:0]       edge_count;
  logic             detect_clear;
  logic             block_end;
  logic             block_pass;
  logic             slip;
  logic             core_rst_n;

  // RESET
  nosgear_reset_sync reset_sync (.clk, .rst_n, .sync_rst_n(core_rst_n));

  // REGISTERS
  localparam logic [7:0] BAND_STEP_DEFAULT = 8'd100;   // fine LSB, seed of the step estimate

  nosgear_registers #(.BAND_STEP_DEFAULT(BAND_STEP_DEFAULT)) registers (
    .clk, .rst_n(core_rst_n), .reg_write, .reg_address, .reg_data,
    .store_write, .store_band, .store_fine, .store_clear,
    .divide_ratio, .level_change, .lock_window, .run_max, .run_max_track,
    .loss_blocks, .shift_delay, .shift_disable, .kp_wide, .ki_wide, .kp_track, .ki_track,
    .band_step, .band_step_written, .band_scale, .scale_n16, .scale_table, .measure_disable,
    .acquire_blocks, .loss_limit, .kp_pull, .ki_pull,
    .slot_valid, .slot_band, .slot_fine, .reg_error
  );

  // SEQUENCER
  assign preset_level = (preset_fine > 12'd3072) ? 12'd3072 : preset_fine;

  nosgear_sequencer sequencer (
    .clk, .rst_n(core_rst_n), .early, .edge_count,
    .preset_load, .preset_band, .preset_fine(preset_level),
    .divide_ratio, .level_change, .slot_valid, .slot_band, .slot_fine,
    .band_step(step_estimate), .scale_n16, .scale_table, .measure_disable, .band_scale,
    .acquire_blocks, .loss_limit, .lock, .gear, .block_end, .block_pass, .slip, .band, .held_level,
    .en, .restart, .p, .ext, .filter_run, .pull_in, .filter_load, .load_band, .load_fine, .load_shift, .detect_clear,
    .store_write, .store_band, .store_fine, .store_clear, .step_calibrate, .step_calibrated,
    .cal_fail, .state
  );

  // FILTER, SIGMA-DELTA AND DECODER
  nosgear_pi_filter #(.STEP_RESET(BAND_STEP_DEFAULT)) filter (
    .clk, .rst_n(core_rst_n), .early, .gear, .run(filter_run), .pull_in, .load(filter_load), .load_band,
    .load_fine, .load_shift, .kp_wide, .ki_wide, .kp_track, .ki_track, .kp_pull, .ki_pull, .band_step, .band_step_written, .divide_ratio,
    .scale_n16, .scale_table, .band_scale, .lock, .step_calibrate, .step_calibrated,
    .band, .level, .held_level, .rail, .step_estimate_lsb(step_estimate)
  );

  nosgear_sigma_delta sigma_delta (
    .clk, .rst_n(core_rst_n), .level, .code(fine_code), .code_next
  );

  nosgear_thermometer decoder (
    .code(code_next), .fine(fine_next)
  );

  // Register the thermometer bits themselves so the fine bank never sees a decoder glitch.
  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n)
      fine <= '0;
    else
      fine <= fine_next;
  end

  // LOCK DETECT AND GEAR
  nosgear_edge_counter edge_counter (
    .clk, .rst_n(core_rst_n), .div, .count(edge_count)
  );

  nosgear_lock_detect lock_detect (
    .clk, .rst_n(core_rst_n), .clear(detect_clear), .early, .rail, .edge_count,
    .lock_window, .run_max, .run_max_track, .loss_blocks, .shift_delay, .shift_disable,
    .lock, .gear, .block_end, .block_pass, .slip
  );

endmodule
