`timescale 1ns / 1ps

module wt_decoder_tb;

  real vdd = 1.2;
  real temp_c = 27.0;
  logic rst_n;
  logic [2:0] code;
  real vref;

  waver_trim_model dut (.vdd, .temp_c, .rst_n, .code, .vref);

  // trim code table, add_n[2:0] then sub[3:0]
  function automatic logic [6:0] expected(input int k);
    case (k)
      0: return 7'b111_1111;
      1: return 7'b111_1110;
      2: return 7'b111_1100;
      3: return 7'b111_1000;
      4: return 7'b111_0000;
      5: return 7'b110_0000;
      6: return 7'b100_0000;
      7: return 7'b000_0000;
      default: return 7'bxxx_xxxx;
    endcase
  endfunction

  // the add and subtract steps are not equal, so a step may stray from the median by half of it.
  // A lost or doubled unit still falls outside.
  localparam real STEP_SPREAD = 0.5;
  localparam real VREF_MATCH = 1e-9;

  int failures = 0;
  int unknown_outputs = 0;
  real vref_of [8];

  function automatic logic [6:0] outputs();
    return {dut.decoder.add_n, dut.decoder.sub};
  endfunction

  function automatic int unknown_bits(input logic [6:0] bits);
    unknown_bits = 0;
    for (int i = 0; i < 7; i++) if (bits[i] !== 1'b0 && bits[i] !== 1'b1) unknown_bits++;
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s", what);
  endtask

  task automatic expect_outputs(input int k, input string when);
    logic [6:0] seen;
    logic [6:0] wanted;
    seen = outputs();
    wanted = expected(k);
    if (seen !== wanted)
      fail($sformatf("%s: add_n sub = %b %b, code %0d gives %b %b",
                     when, seen[6:4], seen[3:0], k, wanted[6:4], wanted[3:0]));
  endtask

  task automatic expect_vref(input int k, input string when);
    if (vref != vref || vref <= 0.0)
      fail($sformatf("%s: vref = %g V", when, vref));
    else if (vref - vref_of[k] > VREF_MATCH || vref_of[k] - vref > VREF_MATCH)
      fail($sformatf("%s: vref = %.6f V, code %0d gave %.6f V", when, vref, k, vref_of[k]));
  endtask

  task automatic reset_with(input logic [2:0] value, input string name);
    string when;
    when = $sformatf("rst_n low, code %s", name);
    rst_n = 1'b0;
    code = value;
    #10;
    unknown_outputs += unknown_bits(outputs());
    expect_outputs(4, when);
  endtask

  real steps [7];
  real sorted [7];
  real held;
  real median;

  initial begin
    // reset with the trim register not yet valid
    reset_with(3'bxxx, "xxx");
    reset_with(3'bzzz, "zzz");
    reset_with(3'b1x0, "1x0");
    for (int k = 0; k < 8; k++) reset_with(3'(k), $sformatf("%0d", k));

    // every code with rst_n high
    rst_n = 1'b1;
    for (int k = 0; k < 8; k++) begin
      code = 3'(k);
      #10;
      expect_outputs(k, $sformatf("code %0d", k));
      vref_of[k] = vref;
      if (vref != vref || vref <= 0.0) fail($sformatf("code %0d: vref = %g V", k, vref));
    end

    // vref rises by one step a code
    for (int k = 0; k < 7; k++) begin
      steps[k] = vref_of[k + 1] - vref_of[k];
      sorted[k] = steps[k];
    end
    for (int i = 1; i < 7; i++)
      for (int j = i; j > 0 && sorted[j - 1] > sorted[j]; j--) begin
        held = sorted[j];
        sorted[j] = sorted[j - 1];
        sorted[j - 1] = held;
      end
    median = sorted[3];
    if (median <= 0.0) fail($sformatf("median step %.3f mV is not a rise", median * 1e3));
    for (int k = 0; k < 7; k++)
      if (steps[k] < (1.0 - STEP_SPREAD) * median || steps[k] > (1.0 + STEP_SPREAD) * median)
        fail($sformatf("code %0d to %0d: step %.3f mV, median %.3f mV", k, k + 1, steps[k] * 1e3, median * 1e3));

    // every code change with rst_n high
    for (int from = 0; from < 8; from++)
      for (int to = 0; to < 8; to++)
        if (from != to) begin
          code = 3'(from);
          #10;
          code = 3'(to);
          #10;
          expect_outputs(to, $sformatf("code %0d to %0d", from, to));
          expect_vref(to, $sformatf("code %0d to %0d", from, to));
        end

    // reset asserted from a trimmed code
    code = 3'd7;
    #10;
    rst_n = 1'b0;
    #10;
    unknown_outputs += unknown_bits(outputs());
    expect_outputs(4, "rst_n low after code 7");
    expect_vref(4, "rst_n low after code 7");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
