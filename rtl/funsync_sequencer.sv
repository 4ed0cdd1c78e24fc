// Start-up sequencer on FREF, enabling the bias and then the DCO.
module funsync_sequencer #(
    parameter logic [7:0] BIAS_WAIT_RESET = 8'd10
) (
    input  logic       fref,
    input  logic       rst_n,
    input  logic [7:0] bias_wait,    // FREF cycles from BIAS_EN to DCO_EN
    output logic       bias_en,
    output logic       dco_en
);

    logic [7:0] wait_cycles;
    logic [7:0] elapsed;

    funsync_sync #(.WIDTH(8), .RESET(BIAS_WAIT_RESET)) wait_sync (
        .clk   (fref),
        .rst_n (rst_n),
        .d     (bias_wait),
        .q     (wait_cycles)
    );

    always_ff @(posedge fref or negedge rst_n) begin
        if (!rst_n) begin
            bias_en <= 1'b0;
            dco_en  <= 1'b0;
            elapsed <= '0;
        end else begin
            bias_en <= 1'b1;
            if (bias_en && !dco_en) begin
                elapsed <= elapsed + 8'd1;
                if (elapsed + 8'd1 >= wait_cycles)
                    dco_en <= 1'b1;
            end
        end
    end

endmodule
