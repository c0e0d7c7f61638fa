// Divided-edge counter in Gray code, brought into the reference domain for the lock detector.
module nosgear_edge_counter (
  input  logic       clk,        // reference
  input  logic       rst_n,
  input  logic       div,
  output logic [7:0] count       // binary, changes on the falling reference edge
);

  logic [7:0] gray_div;
  logic [7:0] binary_div;
  logic [7:0] gray_meta;
  logic [7:0] gray_sync;

  function automatic logic [7:0] to_binary(input logic [7:0] gray);
    for (int i = 0; i < 8; i++)
      to_binary[i] = ^(gray >> i);
  endfunction

  // COUNTER ON DIV
  assign binary_div = to_binary(gray_div);

  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n)
      gray_div <= 8'd0;
    else
      gray_div <= (binary_div + 8'd1) ^ ((binary_div + 8'd1) >> 1);
  end

  // SYNCHRONISER
  // Both flops take the falling reference edge. In lock the divided edge sits on
  // the rising edge, and a sample there would catch the count as it changes.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= 8'd0;
      gray_sync <= 8'd0;
    end else begin
      gray_meta <= gray_div;
      gray_sync <= gray_meta;
    end
  end

  assign count = to_binary(gray_sync);

endmodule
