module trim_tb;

  real vdd;
  real temp_c;
  real vref;
  logic rst_n;
  logic [2:0] code;

  waver_trim_model dut (.vdd, .temp_c, .rst_n, .code, .vref);

  // vref of the eight codes through the decoder, then of a 4-bit trim with half steps, in which
  // code k applies k - 8 half steps, through the model's own node solution
  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "trim_tb: no +vdd=VOLTS");
    rst_n = 1'b1;
    for (int t = -10; t <= 90; t++)
      for (int k = 0; k < 8; k++) begin
        temp_c = t;
        code = k[2:0];
        #1 $display("bits3 %0d %0d %.9e", k, t, vref);
      end

    dut.istep_add = dut.istep_add / 2.0;
    dut.istep_sub = dut.istep_sub / 2.0;
    for (int t = -10; t <= 90; t++)
      for (int k = 0; k < 16; k++)
        $display("bits4 %0d %0d %.9e", k, t,
                 dut.node_voltage(vdd, t, k > 8 ? k - 8 : 0, k < 8 ? 8 - k : 0));
    $finish;
  end

endmodule
