// Lock and loss-of-lock detector on the count and the TDC reading.
module funsync_lock (
    input  logic       ckr,
    input  logic       rst_n,
    input  logic       arm,          // low clears the detector
    input  logic       sample,       // a phase reading this cycle
    input  logic       allowed,      // calibration state allows a lock
    input  logic [4:0] count_error,
    input  logic [7:0] tdc,
    output logic       lock,
    output logic       loss          // one cycle when a held lock is lost
);

    function automatic logic [3:0] ones(input logic [7:0] code);
        ones = 4'd0;
        for (int i = 0; i < 8; i++)
            ones = ones + {3'd0, code[i]};
    endfunction

    logic [3:0] stages;
    logic       good;
    logic       bad;

    assign stages = ones(tdc);
    assign good   = count_error == 5'd0 && stages >= 4'd2 && stages <= 4'd6;
    assign bad    = count_error != 5'd0 || stages == 4'd0 || stages == 4'd8;

    // A loss takes six bad readings in a row. The plain rule's four cycles grow by the 1.15 to 1.4
    // cycles that FINE's output register adds to the loop delay, rounded up, because the 4 MHz gear
    // leaves up to five after a band-tracking step.
    logic [6:0] good_run;
    logic [2:0] bad_run;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            good_run <= '0;
            bad_run  <= '0;
            lock     <= 1'b0;
            loss     <= 1'b0;
        end else begin
            loss <= 1'b0;
            if (!arm) begin
                good_run <= '0;
                bad_run  <= '0;
                lock     <= 1'b0;
            end else if (sample) begin
                good_run <= good ? ((good_run == 7'd64) ? good_run : good_run + 7'd1) : '0;
                bad_run  <= bad ? ((bad_run == 3'd6) ? bad_run : bad_run + 3'd1) : '0;

                if (lock && bad && bad_run == 3'd5) begin
                    lock     <= 1'b0;
                    loss     <= 1'b1;
                    good_run <= '0;
                end else if (!lock && allowed && good && good_run >= 7'd63) begin
                    lock <= 1'b1;
                end
            end
        end
    end

endmodule
