module sta_tiny(input clk, input rst_n, input sdi, input ld, output sdo, output q);
  reg s0, s1, o;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin s0 <= 1'b0; s1 <= 1'b0; end
    else begin s0 <= sdi; s1 <= s0; end
  always @(posedge clk or negedge rst_n)
    if (!rst_n) o <= 1'b1; else if (ld) o <= s1;
  assign sdo = s1;
  assign q = o;
endmodule
