// Two-flop synchroniser for quasi-static configuration bits.
module funsync_sync #(
    parameter int               WIDTH = 1,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] first;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first <= RESET;
            q     <= RESET;
        end else begin
            first <= d;
            q     <= first;
        end
    end

endmodule
