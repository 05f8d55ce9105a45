// trim: the serial trim register of the Vref DAC and the analog mux select (docs/hand-analysis.md, section 10).
// sdi is shifted into a 6-bit chain on every rising clk, MSB first: {trim[3:0], msel[1:0]}; sdo is the last stage.
// With ld high at a rising clk the output register takes the chain's content. Only the output register drives the
// DAC and the mux, so their inputs hold still while a new code is shifted in.
// rst_n (asynchronous, active low) clears the chain and sets the outputs to the mid code 8 with msel 0.
module trim (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       sdi,
    input  wire       ld,
    output wire       sdo,
    output reg  [3:0] trim,
    output reg  [1:0] msel
);
    localparam [3:0] TRIM_RESET = 4'd8;
    localparam [1:0] MSEL_RESET = 2'd0;

    reg [5:0] chain;

    assign sdo = chain[5];

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            chain <= 6'd0;
        end else begin
            chain <= {chain[4:0], sdi};
        end
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim <= TRIM_RESET;
            msel <= MSEL_RESET;
        end else if (ld) begin
            {trim, msel} <= chain;
        end
    end
endmodule
