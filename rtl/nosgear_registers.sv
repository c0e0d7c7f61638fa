// Control registers of the loop, written one word a reference cycle.
module nosgear_registers (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             reg_write,
  input  logic [5:0]       reg_address,
  input  logic [15:0]      reg_data,

  output logic [4:0]       divide_ratio,      // N, 8 to 16
  output logic [7:0]       lock_window,       // W, 16 to 128
  output logic [7:0]       run_max,           // longest run of equal decisions, wide gear
  output logic [7:0]       run_max_track,     // the same in the tracking gear
  output logic [7:0]       loss_blocks,
  output logic [7:0]       shift_delay,
  output logic             shift_disable,
  output logic [7:0]       kp_wide,           // 1/16 LSB
  output logic [11:0]      ki_wide,           // 1/4096 LSB a cycle
  output logic [7:0]       kp_track,
  output logic [11:0]      ki_track,
  output logic [7:0]       band_step,         // fine LSB
  output logic [7:0][7:0]  band_scale,        // 1/16, indexed by band[5:3]
  output logic             reg_error
);

  // ADDRESS MAP
  localparam logic [5:0] ADDR_DIVIDE_RATIO  = 6'd0;
  localparam logic [5:0] ADDR_LOCK_WINDOW   = 6'd1;
  localparam logic [5:0] ADDR_RUN_MAX       = 6'd2;
  localparam logic [5:0] ADDR_LOSS_BLOCKS   = 6'd3;
  localparam logic [5:0] ADDR_SHIFT_DELAY   = 6'd4;
  localparam logic [5:0] ADDR_GEAR_CONTROL  = 6'd5;
  localparam logic [5:0] ADDR_KP_WIDE       = 6'd6;
  localparam logic [5:0] ADDR_KI_WIDE       = 6'd7;
  localparam logic [5:0] ADDR_KP_TRACK      = 6'd8;
  localparam logic [5:0] ADDR_KI_TRACK      = 6'd9;
  localparam logic [5:0] ADDR_BAND_STEP     = 6'd10;
  localparam logic [5:0] ADDR_RUN_MAX_TRACK = 6'd11;
  localparam logic [5:0] ADDR_BAND_SCALE    = 6'd16;   // 16 to 23

  // WRITE PORT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      divide_ratio  <= 5'd16;
      lock_window   <= 8'd64;
      run_max       <= 8'd8;
      run_max_track <= 8'd32;
      loss_blocks   <= 8'd1;
      shift_delay   <= 8'd16;
      shift_disable <= 1'b0;
      kp_wide       <= 8'd12;
      ki_wide       <= 12'd128;
      kp_track      <= 8'd4;
      ki_track      <= 12'd16;
      band_step     <= 8'd140;
      band_scale    <= {8{8'd16}};
      reg_error     <= 1'b0;
    end else if (reg_write) begin
      case (reg_address)
        // Out-of-range ratios and windows are refused and the old value kept.
        ADDR_DIVIDE_RATIO:
          if (reg_data[4:0] >= 5'd8 && reg_data[4:0] <= 5'd16) divide_ratio <= reg_data[4:0];
          else reg_error <= 1'b1;
        ADDR_LOCK_WINDOW:
          if (reg_data >= 16'd16 && reg_data <= 16'd128) lock_window <= reg_data[7:0];
        ADDR_RUN_MAX:      run_max       <= reg_data[7:0];
        ADDR_RUN_MAX_TRACK: run_max_track <= reg_data[7:0];
        ADDR_LOSS_BLOCKS:  if (reg_data != 16'd0) loss_blocks <= reg_data[7:0];
        ADDR_SHIFT_DELAY:  shift_delay   <= reg_data[7:0];
        ADDR_GEAR_CONTROL: shift_disable <= reg_data[0];
        ADDR_KP_WIDE:      kp_wide       <= reg_data[7:0];
        ADDR_KI_WIDE:      ki_wide       <= reg_data[11:0];
        ADDR_KP_TRACK:     kp_track      <= reg_data[7:0];
        ADDR_KI_TRACK:     ki_track      <= reg_data[11:0];
        ADDR_BAND_STEP:    band_step     <= reg_data[7:0];
        default:
          if (reg_address[5:3] == ADDR_BAND_SCALE[5:3])
            band_scale[reg_address[2:0]] <= reg_data[7:0];
      endcase
    end
  end

endmodule
