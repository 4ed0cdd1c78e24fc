// Reference monitor, clocked by DIV32 so that it runs while FREF is missing.
module funsync_monitor (
    input  logic fref,
    input  logic div32,
    input  logic ckr,
    input  logic rst_n,
    output logic ref_lost,
    output logic gap_toggle,    // changes once for every flagged gap
    output logic gap_ckr        // REF_LOST in the CKR domain, set at once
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

    // GAP FLAG FOR CKR
    // CKR stops with FREF, so a synchronised copy of REF_LOST would reach the loop only some edges
    // after the reference returns. REF_LOST sets this flag asynchronously instead, so the first
    // returning edge already sees it, and the flag clears through two CKR flops once REF_LOST falls.
    // Reset sets it too, since no count before the first CKR is valid either.
    logic gap_set;
    logic gap_first;

    assign gap_set = ref_lost || !rst_n;

    /* verilator lint_off SYNCASYNCNET */
    always_ff @(posedge ckr or posedge gap_set) begin
        if (gap_set) begin
            gap_first <= 1'b1;
            gap_ckr   <= 1'b1;
        end else begin
            gap_first <= 1'b0;
            gap_ckr   <= gap_first;
        end
    end
    /* verilator lint_on SYNCASYNCNET */

endmodule
