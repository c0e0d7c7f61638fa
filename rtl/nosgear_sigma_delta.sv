// First-order sigma-delta from the 1/16 LSB filter level to the integer fine code.
module nosgear_sigma_delta (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [11:0] level,       // 1/16 LSB, 0 to 3072
  output logic [7:0]  code,        // registered, 0 to 192
  output logic [7:0]  code_next
);

  logic [3:0]  residue;
  logic [11:0] sum;

  assign sum       = level + {8'd0, residue};
  assign code_next = sum[11:4];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      residue <= 4'd0;
      code    <= 8'd0;
    end else begin
      residue <= sum[3:0];
      code    <= code_next;
    end
  end

endmodule
