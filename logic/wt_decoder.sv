module wt_decoder (
  input  logic       rst_n,
  input  logic [3:0] code,
  output logic [6:0] add_n,
  output logic [7:0] sub
);

  logic [3:0] level;

  // reset selects the untrimmed code
  assign level = rst_n ? code : 4'd8;

  // thermometer decode, one more unit a code away from 8
  always_comb begin
    unique case (level)
      4'd0:    {add_n, sub} = {7'b111_1111, 8'b1111_1111};
      4'd1:    {add_n, sub} = {7'b111_1111, 8'b0111_1111};
      4'd2:    {add_n, sub} = {7'b111_1111, 8'b0011_1111};
      4'd3:    {add_n, sub} = {7'b111_1111, 8'b0001_1111};
      4'd4:    {add_n, sub} = {7'b111_1111, 8'b0000_1111};
      4'd5:    {add_n, sub} = {7'b111_1111, 8'b0000_0111};
      4'd6:    {add_n, sub} = {7'b111_1111, 8'b0000_0011};
      4'd7:    {add_n, sub} = {7'b111_1111, 8'b0000_0001};
      4'd8:    {add_n, sub} = {7'b111_1111, 8'b0000_0000};
      4'd9:    {add_n, sub} = {7'b111_1110, 8'b0000_0000};
      4'd10:   {add_n, sub} = {7'b111_1100, 8'b0000_0000};
      4'd11:   {add_n, sub} = {7'b111_1000, 8'b0000_0000};
      4'd12:   {add_n, sub} = {7'b111_0000, 8'b0000_0000};
      4'd13:   {add_n, sub} = {7'b110_0000, 8'b0000_0000};
      4'd14:   {add_n, sub} = {7'b100_0000, 8'b0000_0000};
      4'd15:   {add_n, sub} = {7'b000_0000, 8'b0000_0000};
      // an unknown code gives unknown gates, never a default code
      default: {add_n, sub} = 'x;
    endcase
  end

endmodule
