`timescale 1ps/1ps
// Shell of nosgear_core for ngspice d_cosim under Icarus, set up from plusargs.
module nosgear_cosim (
  input  wire [3:0]  digital_in,     // ref, div, early, reset
  output wire [12:0] control_out,    // band[5:0], en, p[3:0], ext, restart
  output wire [22:0] status_out,     // lock, gear, rail, fine_code[7:0], level[11:0]
  output wire [31:0] fine_out5,      // fine[191:160]
  output wire [31:0] fine_out4,
  output wire [31:0] fine_out3,
  output wire [31:0] fine_out2,
  output wire [31:0] fine_out1,
  output wire [31:0] fine_out0       // fine[31:0]
);

  // The ivlng shim carries one 32-bit word a port, so the outputs are split into
  // ports of at most 32 bits. Icarus keeps the declaration order, and d_cosim
  // sees one input and one output vector, most significant bit first.

  wire ref_clock = digital_in[3];
  wire div       = digital_in[2];
  wire early     = digital_in[1];
  wire reset     = digital_in[0];

  logic          power_on_reset;
  logic          setup_clock = 1'b0;
  logic          preset_pending = 1'b0;
  logic          reg_write = 1'b0;
  logic [5:0]    reg_address = '0;
  logic [15:0]   reg_data = '0;
  logic          preset_load = 1'b0;
  logic [5:0]    preset_band = 6'd32;
  logic [11:0]   preset_fine = 12'd1536;

  wire [5:0]     band;
  wire [191:0]   fine;
  wire [7:0]     fine_code;
  wire           en;
  wire [3:0]     p;
  wire           ext;
  wire           restart;
  wire           lock;
  wire           gear;
  wire           rail;
  wire           cal_fail;
  wire           reg_error;
  wire [2:0]     state;

  // Setup writes use their own 1 ps clock pulses while the reference is low.
  wire core_clock = ref_clock | setup_clock;
  wire core_reset_n = !reset && !power_on_reset;

  nosgear_core core (
    .clk(core_clock), .rst_n(core_reset_n), .div, .early,
    .reg_write, .reg_address, .reg_data,
    .preset_load(preset_load || preset_pending), .preset_band, .preset_fine,
    .band, .fine, .fine_code, .en, .p, .ext, .restart, .lock, .gear, .rail,
    .cal_fail, .reg_error, .state
  );

  assign control_out = {band, en, p, ext, restart};
  assign status_out  = {lock, gear, rail, fine_code, core.level};
  assign fine_out5   = fine[191:160];
  assign fine_out4   = fine[159:128];
  assign fine_out3   = fine[127:96];
  assign fine_out2   = fine[95:64];
  assign fine_out1   = fine[63:32];
  assign fine_out0   = fine[31:0];

  // SETUP
  task automatic pulse;
    #1 setup_clock = 1'b1;
    #1 setup_clock = 1'b0;
  endtask

  task automatic write_register(input logic [5:0] address, input string name);
    int value;
    if ($value$plusargs({name, "=%d"}, value)) begin
      reg_write   = 1'b1;
      reg_address = address;
      reg_data    = value[15:0];
      pulse();
      reg_write   = 1'b0;
      $display("nosgear_cosim: %s = %0d written", name, value);
    end
  endtask

  // The preset is held from before the reset release to the end of the setup, so the
  // first edge out of reset enters the wide gear with en high and restart low, and the
  // writes that follow never start a search.
  task automatic configure;
    int value;
    if ($value$plusargs("preset_band=%d", value)) preset_band = value[5:0];
    if ($value$plusargs("preset_fine=%d", value)) preset_fine = value[11:0];
    preset_load = 1'b1;
    power_on_reset = 1'b1;
    #1 power_on_reset = 1'b0;
    repeat (2) pulse();

    write_register(6'd0, "divide_ratio");
    write_register(6'd1, "lock_window");
    write_register(6'd2, "run_max");
    write_register(6'd3, "loss_blocks");
    write_register(6'd4, "shift_delay");
    write_register(6'd5, "shift_disable");
    write_register(6'd6, "kp_wide");
    write_register(6'd7, "ki_wide");
    write_register(6'd8, "kp_track");
    write_register(6'd9, "ki_track");
    write_register(6'd10, "band_step");
    write_register(6'd11, "run_max_track");
    write_register(6'd12, "acquire_blocks");
    write_register(6'd13, "loss_limit");
    for (int i = 0; i < 8; i++)
      write_register(6'd16 + 6'(i), $sformatf("band_scale%0d", i));

    // The preset is held through the first reference edge as well, so that the
    // lock detector starts its first block on a real edge.
    pulse();
    preset_load = 1'b0;
    preset_pending = 1'b1;
    $display("nosgear_cosim: N = %0d, W = %0d, shift_disable = %0d, band = %0d, fine code = %0d at %0t ps",
             core.divide_ratio, core.lock_window, core.shift_disable, band, fine_code, $time);
  endtask

  initial begin
    power_on_reset = 1'b1;
    #1;
    if (!reset) configure();
  end

  // Only a fall from a real high level reconfigures. The time-0 settling of
  // the input to zero must not start a second setup beside the initial one.
  bit reset_armed = 1'b0;

  always @(posedge reset) reset_armed = 1'b1;

  always @(negedge reset) begin
    if (reset_armed) begin
      reset_armed = 1'b0;
      configure();
    end
  end

  always @(negedge ref_clock) preset_pending <= 1'b0;

endmodule
