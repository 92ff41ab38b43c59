`timescale 1ns / 1ps

module model_tb;

  real vdd;
  real temp_c;
  real vref;
  logic rst_n;
  logic [3:0] code;

  real supplies [3] = '{0.0, 1.08, 1.32};
  real temperatures [3] = '{-10.0, 27.0, 90.0};

  waver_trim_model dut (.vdd, .temp_c, .rst_n, .code, .vref);

  // one line a point: code, temperature, supply, vref
  initial begin
    rst_n = 1'b1;
    for (int s = 0; s < 3; s++)
      for (int t = 0; t < 3; t++)
        for (int k = 0; k < 16; k++) begin
          vdd = supplies[s];
          temp_c = temperatures[t];
          code = 4'(k);
          #1 $display("point %0d %.2f %.3f %.9e", k, temp_c, vdd, vref);
        end

    // untrimmed code from 0.3 to 1.08 V
    code = 4'd8;
    for (int t = 0; t < 3; t++)
      for (int m = 30; m <= 108; m += 2) begin
        vdd = m / 100.0;
        temp_c = temperatures[t];
        #1 $display("point 8 %.2f %.3f %.9e", temp_c, vdd, vref);
      end
    $finish;
  end

endmodule
