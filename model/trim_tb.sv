`timescale 1ns / 1ps

module trim_tb;

  real vdd;
  real temp_c;
  real vref;
  logic rst_n;
  logic [3:0] code;

  waver_trim_model dut (.vdd, .temp_c, .rst_n, .code, .vref);

  // vref of the sixteen codes through the decoder, -10 to 90 C in 1 C steps
  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "trim_tb: no +vdd=VOLTS");
    rst_n = 1'b1;
    for (int t = -10; t <= 90; t++)
      for (int k = 0; k < 16; k++) begin
        temp_c = t;
        code = 4'(k);
        #1 $display("vref %0d %0d %.9e", k, t, vref);
      end
    $finish;
  end

endmodule
