// tb_trim_load: the trim register at gate level (functional models of the kit cells, no delays). Run by
// flow/bench.tcl, which compiles it with the netlist of the view (sch: synthesized, pex: routed) as module trim and
// the RTL cells/trim/trim.v as module trim_rtl; tb_trim_load.tcl turns the RESULT lines into figures.
// Inputs change on the falling clock edge and outputs are read there, half a period from every rising edge.
//   RESULT reset <trim> <msel>             outputs read after reset, before any load
//   RESULT load <n> <code> <out> <held>    load n: the 6-bit code {trim, msel} shifted in, the outputs read after
//                                          the ld edge, held = 1 when the outputs kept the previous load's value
//                                          through the shifting
//   RESULT sdo <n> <sdo> <out>             the 6 bits of load n read back on sdo while the next code shifts in,
//                                          beside the outputs held at that time
//   RESULT rtl_diff <count>                falling edges at which trim, msel or sdo differ from the RTL's
//   RESULT done 1
`timescale 1ns / 1ps
module tb_trim_load;
    localparam real PERIOD = 100.0;

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg sdi = 1'b0;
    reg ld = 1'b0;
    wire sdo, sdo_rtl;
    wire [3:0] trim, trim_rtl_out;
    wire [1:0] msel, msel_rtl;

    trim dut (.clk(clk), .rst_n(rst_n), .sdi(sdi), .ld(ld), .sdo(sdo), .trim(trim), .msel(msel));
    trim_rtl model (.clk(clk), .rst_n(rst_n), .sdi(sdi), .ld(ld), .sdo(sdo_rtl), .trim(trim_rtl_out),
                    .msel(msel_rtl));

    always #(PERIOD / 2) clk = ~clk;

    // Every falling edge: the gate-level outputs against the RTL's (=== also counts an unknown).
    integer rtl_diff = 0;
    always @(negedge clk) begin
        if ({trim, msel, sdo} !== {trim_rtl_out, msel_rtl, sdo_rtl}) rtl_diff = rtl_diff + 1;
    end

    // The bits seen on sdo, one per period (read at the falling edge), the oldest leaving the window first: from
    // the last data edge of a load to the fourth edge of the next one the window fills with that load's code.
    reg [5:0] sdo_window = 6'b0;

    integer n;
    integer k;
    reg [5:0] code;
    reg [5:0] held_value;
    reg held;

    // One clock period with these inputs, set at a falling edge; returns at the next falling edge, with sdo taken
    // into the window.
    task cycle(input bit_in, input ld_in);
        begin
            sdi = bit_in;
            ld = ld_in;
            @(negedge clk);
            sdo_window = {sdo_window[4:0], sdo};
        end
    endtask

    initial begin
        @(negedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        $display("RESULT reset %0d %0d", trim, msel);
        // 16 loads: every trim code once, msel stepping so that each of its 4 values comes 4 times
        for (n = 0; n < 16; n = n + 1) begin
            code = {n[3:0], n[1:0] + n[3:2]};
            held_value = {trim, msel};
            held = 1'b1;
            for (k = 5; k >= 0; k = k - 1) begin
                cycle(code[k], 1'b0);
                if ({trim, msel} !== held_value) held = 1'b0;
                // the previous load's code is in the window after 4 edges of this one
                if (k == 2 && n > 0) $display("RESULT sdo %0d %0d %0d", n - 1, sdo_window, {trim, msel});
            end
            // the ld edge also shifts: sdi then carries the inverse of the code's last bit, which must not reach
            // the outputs
            cycle(~code[0], 1'b1);
            ld = 1'b0;
            $display("RESULT load %0d %0d %0d %0d", n, code, {trim, msel}, held);
        end
        for (k = 0; k < 4; k = k + 1) cycle(1'b0, 1'b0);
        $display("RESULT sdo %0d %0d %0d", n - 1, sdo_window, {trim, msel});
        $display("RESULT rtl_diff %0d", rtl_diff);
        $display("RESULT done 1");
        $finish;
    end
endmodule
