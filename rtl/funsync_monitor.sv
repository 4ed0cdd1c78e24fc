// Reference monitor, clocked by DIV32 so that it runs while FREF is missing.
module funsync_monitor (
    input  logic fref,
    input  logic div32,
    input  logic rst_n,
    output logic ref_lost,
    output logic gap_toggle     // changes once for every flagged gap
);

    // FREF DIVIDER
    // FREF / 8 changes level every 80 ns, slow enough that DIV32 (14 to 44 MHz) sees every level.
    logic [2:0] fref_count;

    always_ff @(posedge fref or negedge rst_n) begin
        if (!rst_n)
            fref_count <= '0;
        else
            fref_count <= fref_count + 3'd1;
    end

    // ACTIVITY CHECK
    logic       level;
    logic       level_last;
    logic [3:0] quiet;

    funsync_sync level_sync (
        .clk   (div32),
        .rst_n (rst_n),
        .d     (fref_count[2]),
        .q     (level)
    );

    always_ff @(posedge div32 or negedge rst_n) begin
        if (!rst_n) begin
            level_last <= 1'b0;
            quiet      <= '0;
            ref_lost   <= 1'b0;
            gap_toggle <= 1'b0;
        end else begin
            level_last <= level;
            if (level != level_last) begin
                quiet    <= '0;
                ref_lost <= 1'b0;
            end else if (quiet == 4'd8) begin
                if (!ref_lost)
                    gap_toggle <= !gap_toggle;
                ref_lost <= 1'b1;
            end else begin
                quiet <= quiet + 4'd1;
            end
        end
    end

endmodule
