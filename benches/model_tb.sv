module model_tb;

  real vdd;
  real temp_c;
  real vref;
  logic rst_n;
  logic [2:0] code;

  real supplies [3] = '{0.0, 1.08, 1.32};
  real temperatures [3] = '{-10.0, 27.0, 90.0};

  waver_trim_model dut (.vdd, .temp_c, .rst_n, .code, .vref);

  // one line a point: code, temperature, supply, vref
  initial begin
    rst_n = 1'b1;
    for (int s = 0; s < 3; s++)
      for (int t = 0; t < 3; t++)
        for (int k = 0; k < 8; k++) begin
          vdd = supplies[s];
          temp_c = temperatures[t];
          code = k[2:0];
          #1 $display("point %0d %.2f %.3f %.9e", k, temp_c, vdd, vref);
        end
    $finish;
  end

endmodule
