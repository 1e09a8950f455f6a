// ----------------------------------------------------------------------------
// reset_test.sv  unknown outputs of pll_ctrl after reset
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module reset_test;

    localparam int REF_HALF = 2000;
    localparam int FB_HALF  = 1900;
    localparam int OUTPUTS  = 16;

    logic       ref_clk;
    logic       fb_clk;
    logic       rst_n;
    logic [2:0] addr;
    logic [7:0] wdata;
    logic       write;
    logic       read;
    logic [7:0] rdata;
    logic       pd;
    logic       hold;
    logic       pfd_en;
    logic [2:0] band;
    logic       locked;
    logic       band_fail;

    logic [OUTPUTS-1:0] seen_unknown;
    logic               clocks_on;
    int                 unknown;
    int                 before_reset;

    pll_ctrl dut (
        .ref_clk   (ref_clk),
        .fb_clk    (fb_clk),
        .rst_n     (rst_n),
        .addr      (addr),
        .wdata     (wdata),
        .write     (write),
        .read      (read),
        .rdata     (rdata),
        .pd        (pd),
        .hold      (hold),
        .pfd_en    (pfd_en),
        .band      (band),
        .locked    (locked),
        .band_fail (band_fail)
    );

    // ---- Clocks
    initial begin
        ref_clk = 1'b0;
        wait (clocks_on);
        forever #(REF_HALF) ref_clk = ~ref_clk;
    end

    initial begin
        fb_clk = 1'b0;
        wait (clocks_on);
        #(700);
        forever #(FB_HALF) fb_clk = ~fb_clk;
    end

    // ---- Output check
    function automatic logic [OUTPUTS-1:0] outputs_unknown();
        logic [OUTPUTS-1:0] bits;
        logic [OUTPUTS-1:0] result;
        bits = {rdata, pd, hold, pfd_en, band, locked, band_fail};
        for (int i = 0; i < OUTPUTS; i++) begin
            result[i] = bits[i] !== 1'b0 && bits[i] !== 1'b1;
        end
        return result;
    endfunction

    // Icarus 13 miscounts $countones of a function result, so bits are summed here.
    function automatic int ones(input logic [OUTPUTS-1:0] bits);
        int total;
        total = 0;
        for (int i = 0; i < OUTPUTS; i++) begin
            total += int'(bits[i]);
        end
        return total;
    endfunction

    task automatic check(input string moment);
        logic [OUTPUTS-1:0] now;
        now = outputs_unknown();
        if (now != '0) begin
            $display("# unknown outputs %b %s", now, moment);
        end
        seen_unknown = seen_unknown | now;
    endtask

    // ---- Sequence
    initial begin
        clocks_on    = 1'b0;
        seen_unknown = '0;
        rst_n        = 1'b1;
        addr         = 3'd0;
        wdata        = 8'd0;
        write        = 1'b0;
        read         = 1'b0;

        // No initial values exist, so every output must start unknown.
        #(1000);
        before_reset = ones(outputs_unknown());
        $display("# outputs unknown before reset: %0d of %0d", before_reset, OUTPUTS);

        // reset without clocks
        rst_n = 1'b0;
        #(1000);
        check("in reset before any clock edge");

        // reset with clocks
        clocks_on = 1'b1;
        repeat (8) @(posedge ref_clk);
        check("in reset with clocks running");

        // release
        #(REF_HALF / 2);
        rst_n = 1'b1;
        repeat (4) begin
            @(posedge ref_clk);
            #(REF_HALF / 2);
            check("after release");
        end

        // read every address
        for (int a = 0; a < 8; a++) begin
            addr = 3'(a);
            read = 1'b1;
            @(posedge ref_clk);
            #(REF_HALF / 2);
            check($sformatf("reading address %0d", a));
        end
        read = 1'b0;

        repeat (32) begin
            @(posedge ref_clk);
            #(REF_HALF / 2);
            check("after reads");
        end

        unknown = ones(seen_unknown);
        $display("unknown = %0d", unknown);
        $finish(0);
    end

endmodule
