// Binary fine code to the thermometer control of the fine bank.
module nosgear_thermometer (
  input  logic [7:0]   code,    // 0 to 192
  output logic [191:0] fine
);

  always_comb begin
    for (int i = 0; i < 192; i++)
      fine[i] = (i < code);
  end

endmodule
