// Control registers and the stored codes of the eight level slots.
module nosgear_registers #(
  parameter logic [7:0] BAND_STEP_DEFAULT = 8'd129
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             reg_write,
  input  logic [5:0]       reg_address,
  input  logic [15:0]      reg_data,

  input  logic             store_write,       // refresh the current slot from the loop
  input  logic [5:0]       store_band,
  input  logic [7:0]       store_fine,
  input  logic             store_clear,       // clear the current slot's valid bit

  output logic [4:0]       divide_ratio,      // N, 8 to 16
  output logic             level_change,      // a level was written on the last edge
  output logic [7:0]       lock_window,       // W, 16 to 128
  output logic [7:0]       run_max,           // longest run of equal decisions, acquisition and wide gear
  output logic [7:0]       run_max_track,     // the same in lock in the tracking gear
  output logic [7:0]       loss_blocks,
  output logic [7:0]       shift_delay,
  output logic             shift_disable,
  output logic [7:0]       kp_wide,           // 1/16 LSB
  output logic [11:0]      ki_wide,           // 1/4096 LSB a cycle
  output logic [7:0]       kp_track,
  output logic [11:0]      ki_track,
  output logic [7:0]       band_step,         // fine LSB
  output logic             band_step_written, // restarts the step estimate
  output logic [7:0][7:0]  band_scale,        // 1/16, indexed by band[5:3]
  output logic [7:0]       scale_n16,         // 1/64, gain scale at N = 16
  output logic             scale_table,       // 1 = band_scale instead of the scale by N
  output logic             measure_disable,   // 1 = no band step measurement in the searches
  output logic [7:0]       acquire_blocks,    // blocks allowed to lock before the searches run
  output logic [7:0]       loss_limit,        // losses of lock before the searches run
  output logic [7:0]       kp_pull,           // pull-in after the searches and a band hop
  output logic [11:0]      ki_pull,

  output logic             slot_valid,        // stored codes of the current slot
  output logic [5:0]       slot_band,
  output logic [7:0]       slot_fine,         // whole LSB

  output logic             reg_error
);

  // DCO DEFAULTS
  // The band step (a parameter, because the filter's estimate resets to it as well) seeds
  // the estimate that calibration replaces with the measured step. The gain scale at N = 16
  // is 18.56 ps / dt in 1/16, with dt = 16 x 0.11 ps from the fine step in period at tt. The
  // table is the older scale by band[5:3], used only when selected.
  localparam logic [7:0]  SCALE_N16_DEFAULT   = 8'd42;
  localparam logic [63:0] BAND_SCALE_DEFAULT  = {8'd45, 8'd41, 8'd36, 8'd31,
                                                8'd26, 8'd22, 8'd17, 8'd13};

  // ADDRESS MAP
  localparam logic [5:0] ADDR_LEVEL          = 6'd0;
  localparam logic [5:0] ADDR_LOCK_WINDOW    = 6'd1;
  localparam logic [5:0] ADDR_RUN_MAX        = 6'd2;
  localparam logic [5:0] ADDR_LOSS_BLOCKS    = 6'd3;
  localparam logic [5:0] ADDR_SHIFT_DELAY    = 6'd4;
  localparam logic [5:0] ADDR_GEAR_CONTROL   = 6'd5;
  localparam logic [5:0] ADDR_KP_WIDE        = 6'd6;
  localparam logic [5:0] ADDR_KI_WIDE        = 6'd7;
  localparam logic [5:0] ADDR_KP_TRACK       = 6'd8;
  localparam logic [5:0] ADDR_KI_TRACK       = 6'd9;
  localparam logic [5:0] ADDR_BAND_STEP      = 6'd10;
  localparam logic [5:0] ADDR_RUN_MAX_TRACK  = 6'd11;
  localparam logic [5:0] ADDR_ACQUIRE_BLOCKS = 6'd12;
  localparam logic [5:0] ADDR_LOSS_LIMIT     = 6'd13;
  localparam logic [5:0] ADDR_KP_PULL        = 6'd14;
  localparam logic [5:0] ADDR_KI_PULL        = 6'd15;
  localparam logic [2:0] GROUP_BAND_SCALE    = 3'd2;    // 16 to 23
  localparam logic [2:0] GROUP_SLOT          = 3'd3;    // 24 to 31
  localparam logic [5:0] ADDR_SCALE_CONTROL  = 6'd32;   // scale at N = 16 7:0, measure_disable 14, table 15

  logic [7:0] stored_valid;
  logic [7:0][5:0] stored_band;
  logic [7:0][7:0] stored_fine;

  logic [2:0] level_slot;
  logic [4:0] requested_ratio;
  logic [7:0] data_byte;
  logic       data_short;
  logic [2:0] address_group;
  logic [2:0] address_index;
  logic       accepted;

  assign requested_ratio = reg_data[4:0];
  assign data_byte       = reg_data[7:0];
  assign data_short      = (reg_data[15:8] == 8'd0);
  assign address_group   = reg_address[5:3];
  assign address_index   = reg_address[2:0];

  // LEGAL VALUES
  always_comb begin
    case (reg_address)
      ADDR_LEVEL:          accepted = requested_ratio >= 5'd8 && requested_ratio <= 5'd16;
      ADDR_LOCK_WINDOW:    accepted = reg_data >= 16'd16 && reg_data <= 16'd128;
      ADDR_LOSS_BLOCKS,
      ADDR_ACQUIRE_BLOCKS,
      ADDR_LOSS_LIMIT:     accepted = data_short && data_byte != 8'd0;
      ADDR_BAND_STEP:      accepted = reg_data <= 16'd192;
      ADDR_RUN_MAX, ADDR_RUN_MAX_TRACK, ADDR_SHIFT_DELAY, ADDR_KP_WIDE, ADDR_KP_TRACK,
      ADDR_KP_PULL, ADDR_GEAR_CONTROL, ADDR_KI_WIDE, ADDR_KI_TRACK, ADDR_KI_PULL,
      ADDR_SCALE_CONTROL:
                           accepted = 1'b1;
      default:
        if (address_group == GROUP_BAND_SCALE)
          accepted = 1'b1;
        else if (address_group == GROUP_SLOT)
          accepted = data_byte <= 8'd192;
        else
          accepted = 1'b0;
    endcase
  end

  // WRITE PORT
  // A refused write keeps the old value and sets reg_error until the next accepted write.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      divide_ratio   <= 5'd16;
      level_slot     <= 3'd0;
      level_change   <= 1'b0;
      lock_window    <= 8'd64;
      run_max        <= 8'd8;
      loss_blocks    <= 8'd1;
      shift_delay    <= 8'd16;
      shift_disable  <= 1'b0;
      // The gains set the bandwidths in the model's jitter transfer with its noise on, at the
      // rebuilt DCO's tt fit and N = 16 (tracking 7.7 MHz, wide 16.2 MHz). At KP track 3 the
      // longest run in lock under noise reaches 49, so the tracking run limit is 64.
      kp_wide        <= 8'd5;
      ki_wide        <= 12'd80;
      kp_track       <= 8'd3;
      ki_track       <= 12'd48;
      run_max_track  <= 8'd64;
      band_step      <= BAND_STEP_DEFAULT;
      band_scale     <= BAND_SCALE_DEFAULT;
      scale_n16      <= SCALE_N16_DEFAULT;
      scale_table    <= 1'b0;
      measure_disable <= 1'b0;
      band_step_written <= 1'b0;
      acquire_blocks <= 8'd16;
      loss_limit     <= 8'd3;
      kp_pull        <= 8'd48;
      ki_pull        <= 12'd768;
      reg_error      <= 1'b0;
    end else begin
      level_change      <= reg_write && accepted && reg_address == ADDR_LEVEL;
      band_step_written <= reg_write && accepted && reg_address == ADDR_BAND_STEP;

      if (reg_write) begin
        reg_error <= !accepted;
        if (accepted) begin
          case (reg_address)
            ADDR_LEVEL: begin
              divide_ratio <= requested_ratio;
              level_slot   <= reg_data[10:8];
            end
            ADDR_LOCK_WINDOW:    lock_window    <= reg_data[7:0];
            ADDR_RUN_MAX:        run_max        <= reg_data[7:0];
            ADDR_RUN_MAX_TRACK:  run_max_track  <= reg_data[7:0];
            ADDR_LOSS_BLOCKS:    loss_blocks    <= reg_data[7:0];
            ADDR_SHIFT_DELAY:    shift_delay    <= reg_data[7:0];
            ADDR_GEAR_CONTROL:   shift_disable  <= reg_data[0];
            ADDR_KP_WIDE:        kp_wide        <= reg_data[7:0];
            ADDR_KI_WIDE:        ki_wide        <= reg_data[11:0];
            ADDR_KP_TRACK:       kp_track       <= reg_data[7:0];
            ADDR_KI_TRACK:       ki_track       <= reg_data[11:0];
            ADDR_BAND_STEP:      band_step      <= reg_data[7:0];
            ADDR_ACQUIRE_BLOCKS: acquire_blocks <= reg_data[7:0];
            ADDR_LOSS_LIMIT:     loss_limit     <= reg_data[7:0];
            ADDR_KP_PULL:        kp_pull        <= reg_data[7:0];
            ADDR_KI_PULL:        ki_pull        <= reg_data[11:0];
            ADDR_SCALE_CONTROL: begin
              scale_n16       <= reg_data[7:0];
              measure_disable <= reg_data[14];
              scale_table     <= reg_data[15];
            end
            default:
              if (address_group == GROUP_BAND_SCALE)
                band_scale[address_index] <= data_byte;
          endcase
        end
      end
    end
  end

  // LEVEL SLOTS
  // A write through the port takes precedence over a refresh from the loop on the same edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stored_valid <= '0;
      stored_band  <= '0;
      stored_fine  <= '0;
    end else if (reg_write && accepted && address_group == GROUP_SLOT) begin
      stored_valid[address_index] <= reg_data[15];
      stored_band[address_index]  <= reg_data[13:8];
      stored_fine[address_index]  <= data_byte;
    end else if (store_clear) begin
      stored_valid[level_slot] <= 1'b0;
    end else if (store_write) begin
      stored_valid[level_slot] <= 1'b1;
      stored_band[level_slot]  <= store_band;
      stored_fine[level_slot]  <= store_fine;
    end
  end

  assign slot_valid = stored_valid[level_slot];
  assign slot_band  = stored_band[level_slot];
  assign slot_fine  = stored_fine[level_slot];

endmodule
