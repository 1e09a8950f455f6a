// ----------------------------------------------------------------------------
// reset_sync.sv  reset with asynchronous assert, synchronous release
// ----------------------------------------------------------------------------

module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);

    logic release_stage;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            release_stage <= 1'b0;
            rst_sync_n    <= 1'b0;
        end else begin
            release_stage <= 1'b1;
            rst_sync_n    <= release_stage;
        end
    end

endmodule
