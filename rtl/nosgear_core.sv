// Lock-time logic of the loop, clocked by the 250 MHz reference.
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

  logic [11:0]      preset_level;
  logic [11:0]      level;
  logic [7:0]       code_next;
  logic [191:0]     fine_next;
  logic [7:0]       edge_count;
  logic             core_rst_n;

  // RESET
  nosgear_reset_sync reset_sync (.clk, .rst_n, .sync_rst_n(core_rst_n));

  // REGISTERS
  nosgear_registers registers (
    .clk, .rst_n(core_rst_n), .reg_write, .reg_address, .reg_data,
    .divide_ratio, .lock_window, .run_max, .run_max_track, .loss_blocks, .shift_delay, .shift_disable,
    .kp_wide, .ki_wide, .kp_track, .ki_track, .band_step, .band_scale, .reg_error
  );

  // DIVIDER MODULUS
  assign ext = (divide_ratio == 5'd16);
  assign p   = ext ? 4'd0 : {1'b0, divide_ratio[2:0]};

  // FILTER, SIGMA-DELTA AND DECODER
  assign preset_level = (preset_fine > 12'd3072) ? 12'd3072 : preset_fine;

  nosgear_pi_filter filter (
    .clk, .rst_n(core_rst_n), .early, .gear, .preset_load, .preset_band,
    .preset_fine(preset_level),
    .kp_wide, .ki_wide, .kp_track, .ki_track, .band_step, .band_scale,
    .band, .level, .rail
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
    .clk, .rst_n(core_rst_n), .clear(preset_load), .early, .rail, .edge_count,
    .lock_window, .run_max, .run_max_track, .loss_blocks, .shift_delay, .shift_disable,
    .lock, .gear
  );

  // SEQUENCER
  assign cal_fail = 1'b0;
  assign state    = !en ? 3'd0 : gear ? 3'd5 : lock ? 3'd4 : 3'd3;

  // RING AND DIVIDER CONTROL
  // Reset holds the ring and the divider.
  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      en      <= 1'b0;
      restart <= 1'b1;
    end else begin
      en      <= 1'b1;
      restart <= 1'b0;
    end
  end

endmodule
