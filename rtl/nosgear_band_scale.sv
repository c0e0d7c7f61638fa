// Gain scale from the divide ratio, or from the written table by band.
module nosgear_band_scale (
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [5:0]       band,            // table only, by band[5:3]
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic [4:0]       divide_ratio,
  input  logic [7:0]       scale_n16,       // 1/64, the scale at N = 16
  input  logic             scale_table,     // 1 = take the written table
  input  logic [7:0][7:0]  band_scale,      // 1/16, indexed by band[5:3]
  output logic [7:0]       scale,           // 1/16
  output logic [9:0]       scale_fine       // 1/64
);

  // In lock Ctotal follows the target period, so the fine LSB's step in period is nearly one
  // value over bands, and dt grows as N. The scale therefore goes as 16 / N, taken from a
  // reciprocal of 2^16 / N.
  logic [13:0] reciprocal;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [21:0] product;
  logic [21:0] product_coarse;
  /* verilator lint_on UNUSEDSIGNAL */

  always_comb begin
    case (divide_ratio)
      5'd8:    reciprocal = 14'd8192;
      5'd9:    reciprocal = 14'd7282;
      5'd10:   reciprocal = 14'd6554;
      5'd11:   reciprocal = 14'd5958;
      5'd12:   reciprocal = 14'd5461;
      5'd13:   reciprocal = 14'd5041;
      5'd14:   reciprocal = 14'd4681;
      5'd15:   reciprocal = 14'd4369;
      default: reciprocal = 14'd4096;
    endcase
  end

  assign product        = scale_n16 * reciprocal + 22'd2048;
  assign product_coarse = scale_n16 * reciprocal + 22'd8192;

  assign scale      = scale_table ? band_scale[band[5:3]] : product_coarse[21:14];
  assign scale_fine = scale_table ? {band_scale[band[5:3]], 2'b00} : product[21:12];

endmodule
