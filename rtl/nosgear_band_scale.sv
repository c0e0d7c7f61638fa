// Gain scale of a band, from the fixed capacitance and the measured band step.
module nosgear_band_scale #(
  parameter logic [4:0] WEIGHT = 5'd19         // 4096ths of a fine LSB of capacitance
) (
  input  logic [5:0]       band,
  input  logic [7:0]       band_step,       // fine LSB
  input  logic [13:0]      scale_fixed,     // fine LSB
  input  logic             scale_table,     // 1 = take the written table
  input  logic [7:0][7:0]  band_scale,      // 1/16, indexed by band[5:3]
  output logic [7:0]       scale            // 1/16
);

  // dt goes as dCfine / Ctotal, and Ctotal / dCfine = scale_fixed + band x band_step. A
  // weight of 19/4096 gives 16 x 1.16 ps / dt, the scale the searches take for dt.
  logic [13:0] step_part;
  logic [14:0] capacitance;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [19:0] product;
  /* verilator lint_on UNUSEDSIGNAL */

  assign step_part   = band * band_step;
  assign capacitance = {1'b0, step_part} + {1'b0, scale_fixed};
  assign product     = capacitance * WEIGHT + 20'd2048;

  assign scale = scale_table ? band_scale[band[5:3]] : product[19:12];

endmodule
