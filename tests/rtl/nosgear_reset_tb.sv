// Reset testbench: counts the outputs of nosgear_core that hold an unknown bit.
`timescale 1ps/1ps

module nosgear_reset_tb;

  localparam int PERIOD = 4000;
  localparam int OUTPUTS = 13;

  logic          clk = 1'b0;
  logic          rst_n;
  logic          div = 1'b0;
  logic          early = 1'b0;
  logic          reg_write = 1'b0;
  logic [5:0]    reg_address = '0;
  logic [15:0]   reg_data = '0;
  logic          preset_load = 1'b0;
  logic [5:0]    preset_band = '0;
  logic [11:0]   preset_fine = '0;

  logic [5:0]    band;
  logic [191:0]  fine;
  logic [7:0]    fine_code;
  logic          en;
  logic [3:0]    p;
  logic          ext;
  logic          restart;
  logic          lock;
  logic          gear;
  logic          rail;
  logic          cal_fail;
  logic          reg_error;
  logic [2:0]    state;

  nosgear_core dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // The divided clock runs beside the reference, as a free-running ring would.
  always #(PERIOD / 2 + 130) div = ~div;

  // A reduction XOR is unknown when any bit is. Icarus 13 gave wrong answers from
  // $isunknown on wide vectors, so every output is reduced on its own.
  logic [OUTPUTS-1:0] unknown = '0;
  string names[OUTPUTS] = '{"band", "fine", "fine_code", "en", "p", "ext", "restart", "lock",
                            "gear", "rail", "cal_fail", "reg_error", "state"};
  int checks = 0;

  task automatic sample();
    logic [OUTPUTS-1:0] now;
    now = {(^band) === 1'bx, (^fine) === 1'bx, (^fine_code) === 1'bx, en === 1'bx || en === 1'bz,
           (^p) === 1'bx, ext === 1'bx || ext === 1'bz, restart === 1'bx || restart === 1'bz,
           lock === 1'bx || lock === 1'bz, gear === 1'bx || gear === 1'bz,
           rail === 1'bx || rail === 1'bz, cal_fail === 1'bx || cal_fail === 1'bz,
           reg_error === 1'bx || reg_error === 1'bz, (^state) === 1'bx};
    unknown |= now;
    checks++;
  endtask

  int count;

  // The reset is driven from the initial block so that it is an event on rst_n.
  initial begin
    rst_n = 1'b0;
    #1 sample();
    repeat (3) @(posedge clk);
    #1 sample();
    @(negedge clk) rst_n = 1'b1;
    repeat (8) begin
      @(posedge clk);
      #1 sample();
    end

    count = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[OUTPUTS - 1 - i]) begin
        count++;
        $display("unknown output: %s", names[i]);
      end
    if (checks != 10) begin
      $display("nosgear_reset_tb: %0d checks instead of 10", checks);
      $finish_and_return(1);
    end
    $display("unknown_outputs = %0d", count);
    $finish_and_return(0);
  end

  initial begin
    #(100 * PERIOD);
    $display("nosgear_reset_tb: timeout");
    $finish_and_return(1);
  end

endmodule
