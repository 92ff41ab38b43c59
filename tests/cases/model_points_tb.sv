module model_points_tb;

  real vdd;
  real temp_c;
  real vref;
  logic rst_n;
  logic [2:0] code;

  waver_trim_model dut (.vdd, .temp_c, .rst_n, .code, .vref);

  task automatic show(input real supply, input real celsius, input logic reset_n, input logic [2:0] value);
    vdd = supply;
    temp_c = celsius;
    rst_n = reset_n;
    code = value;
    #1 $display("point %0d %0d %.2f %.3f %.12e", rst_n, code, temp_c, vdd, vref);
  endtask

  initial begin
    for (int k = 0; k < 8; k++) begin
      show(1.2, 27.0, 1'b1, k[2:0]);
      show(1.08, -10.0, 1'b1, k[2:0]);
      show(1.32, 90.0, 1'b1, k[2:0]);
    end
    show(1.2, 27.0, 1'b0, 3'd0);
    show(0.0, 27.0, 1'b1, 3'd4);
    show(0.2, 27.0, 1'b1, 3'd4);
    show(0.6, 27.0, 1'b1, 3'd4);

    // a switch gate left unknown
    show(1.2, 27.0, 1'b1, 3'd4);
    force dut.decoder.sub[2] = 1'bx;
    #1 $display("unknown %.12e", vref);
    release dut.decoder.sub[2];
    force dut.decoder.add_n = 3'bz11;
    #1 $display("unknown %.12e", vref);
    $finish;
  end

endmodule
