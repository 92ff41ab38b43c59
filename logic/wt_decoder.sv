
module wt_decoder (
  input  logic       rst_n,
  input  logic [2:0] code,
  output logic [2:0] add_n,
  output logic [3:0] sub
);

  logic [2:0] level;

  // reset selects the mid code
  assign level = rst_n ? code : 3'd4;

  always_comb begin
    unique case (level)
      3'd0:    {add_n, sub} = {3'b111, 4'b1111};
      3'd1:    {add_n, sub} = {3'b111, 4'b1110};
      3'd2:    {add_n, sub} = {3'b111, 4'b1100};
      3'd3:    {add_n, sub} = {3'b111, 4'b1000};
      3'd4:    {add_n, sub} = {3'b111, 4'b0000};
      3'd5:    {add_n, sub} = {3'b110, 4'b0000};
      3'd6:    {add_n, sub} = {3'b100, 4'b0000};
      default: {add_n, sub} = {3'b000, 4'b0000};
    endcase
  end

endmodule
