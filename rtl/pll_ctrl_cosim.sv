// ----------------------------------------------------------------------------
// pll_ctrl_cosim.sv  pll_ctrl on two vectors for ngspice d_cosim
// ----------------------------------------------------------------------------

// The ngspice build script for Verilator reorders scalar ports, so every port
// is packed into one input and one output vector. The first node of a d_cosim
// vector is its most significant bit: in the deck, ref_clk comes first on the
// input side and pd first on the output side.

module pll_ctrl_cosim (
    input  logic [15:0] inputs,
    output logic [7:0]  outputs
);

    logic       ref_clk;
    logic       fb_clk;
    logic       rst_n;
    logic [2:0] addr;
    logic [7:0] wdata;
    logic       write;
    logic       read;

    logic       pd;
    logic       hold;
    logic       pfd_en;
    logic [2:0] band;
    logic       locked;
    logic       band_fail;

    assign {ref_clk, fb_clk, rst_n, addr, wdata, write, read} = inputs;

    pll_ctrl control (
        .ref_clk   (ref_clk),
        .fb_clk    (fb_clk),
        .rst_n     (rst_n),
        .addr      (addr),
        .wdata     (wdata),
        .write     (write),
        .read      (read),
        .rdata     (),
        .pd        (pd),
        .hold      (hold),
        .pfd_en    (pfd_en),
        .band      (band),
        .locked    (locked),
        .band_fail (band_fail)
    );

    assign outputs = {pd, hold, pfd_en, band, locked, band_fail};

endmodule
