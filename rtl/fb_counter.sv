// ----------------------------------------------------------------------------
// fb_counter.sv  Gray-coded feedback edge counter in the fb domain
// ----------------------------------------------------------------------------

module fb_counter #(
    parameter int WIDTH = 10
) (
    input  logic             fb_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count_gray
);

    logic             release_stage;
    logic             fb_rst_n;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    // The counter advances on the falling edge of fb_clk. In lock that edge
    // sits half a reference period from the rising edge that samples the
    // count, so a locked loop reads an exact count in every window.

    // ---- Reset release
    always_ff @(negedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            release_stage <= 1'b0;
            fb_rst_n      <= 1'b0;
        end else begin
            release_stage <= 1'b1;
            fb_rst_n      <= release_stage;
        end
    end

    // ---- Counter
    assign count_next = count + 1'b1;

    always_ff @(negedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            count      <= '0;
            count_gray <= '0;
        end else begin
            count      <= count_next;
            count_gray <= count_next ^ (count_next >> 1);
        end
    end

endmodule
