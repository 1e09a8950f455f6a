// ----------------------------------------------------------------------------
// gray_sync.sv  two-flop Gray count synchroniser with binary decode
// ----------------------------------------------------------------------------

module gray_sync #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] binary
);

    logic [WIDTH-1:0] first_stage;
    logic [WIDTH-1:0] second_stage;

    // ---- Synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first_stage  <= '0;
            second_stage <= '0;
        end else begin
            first_stage  <= gray;
            second_stage <= first_stage;
        end
    end

    // ---- Gray decode
    function automatic logic [WIDTH-1:0] decode(input logic [WIDTH-1:0] code);
        logic [WIDTH-1:0] value;
        value[WIDTH-1] = code[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--) begin
            value[i] = value[i+1] ^ code[i];
        end
        return value;
    endfunction

    assign binary = decode(second_stage);

endmodule
