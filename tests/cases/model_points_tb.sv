`timescale 1ns / 1ps

module model_points_tb;

  real vdd;
  real temp_c;
  real vref;
  logic rst_n;
  logic [3:0] code;

  waver_trim_model dut (.vdd, .temp_c, .rst_n, .code, .vref);

  task automatic show(input real supply, input real celsius, input logic reset_n, input logic [3:0] value);
    vdd = supply;
    temp_c = celsius;
    rst_n = reset_n;
    code = value;
    #1 $display("point %b %b %.2f %.3f %.12e", rst_n, code, temp_c, vdd, vref);
  endtask

  initial begin
    for (int k = 0; k < 16; k++) begin
      show(1.2, 27.0, 1'b1, 4'(k));
      show(1.08, -10.0, 1'b1, 4'(k));
      show(1.32, 90.0, 1'b1, 4'(k));
    end
    show(1.2, 27.0, 1'b0, 4'd0);
    for (int m = 0; m <= 132; m += 4) show(m / 100.0, 27.0, 1'b1, 4'd8);
    for (int m = 0; m <= 132; m += 12) show(m / 100.0, 27.0, 1'b1, 4'd15);
    show(0.6, 90.0, 1'b1, 4'd8);
    show(0.6, -10.0, 1'b1, 4'd8);

    // unknown code, unknown reset, a gate left unknown, supply and temperature outside the fitted range
    show(1.2, 27.0, 1'b1, 4'b1x00);
    show(1.2, 27.0, 1'b1, 4'd8);
    show(1.2, 27.0, 1'bx, 4'd3);
    show(1.2, 27.0, 1'bx, 4'd8);
    show(1.2, 27.0, 1'b1, 4'd8);
    force dut.decoder.sub[2] = 1'bz;
    #1 $display("gate %.12e", vref);
    release dut.decoder.sub[2];
    // the decoder drives its outputs again at its next input change
    show(1.2, 27.0, 1'b1, 4'd7);
    show(1.4, 27.0, 1'b1, 4'd8);
    show(-0.1, 27.0, 1'b1, 4'd8);
    show(1.2, 100.0, 1'b1, 4'd8);
    show(1.2, -40.0, 1'b1, 4'd8);
    $finish;
  end

endmodule
