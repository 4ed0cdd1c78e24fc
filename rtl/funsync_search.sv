// Binary band search by counting DCO edges against the reference, after a first count of band 0 that
// steps TRIM up at once when even the fastest band is slow.
module funsync_search (
    input  logic        ckr,
    input  logic        rst_n,
    input  logic        start,
    input  logic [4:0]  vpa,
    input  logic [20:0] fcw,           // 5.16
    input  logic [2:0]  trim,          // TRIM in use
    input  logic        trim_settled,  // the bias has had its wait since the last TRIM change
    output logic        trim_up,       // TRIM steps at this edge
    output logic        trim_down,
    output logic        done,          // one cycle, results valid from here on
    output logic [4:0]  band,
    output logic [4:0]  band_ahead,    // BAND after the coming CKR edge
    output logic [8:0]  band_edges,    // edges in 16 cycles between the two final neighbours
    output logic        above          // chosen band runs faster than the request at mid FINE
);

    localparam logic [1:0] IDLE  = 2'd0;
    localparam logic [1:0] WAIT  = 2'd1;
    localparam logic [1:0] COUNT = 2'd2;

    // STATE
    logic [1:0] phase;
    logic [2:0] level;                 // band bit under trial
    logic       extra;                 // measuring the second final neighbour
    logic [4:0] prefix;
    logic [4:0] band_q;
    logic [1:0] wait_left;             // one of the cycles covers the BAND output register
    logic [4:0] count_left;
    logic [8:0] sum;
    logic [8:0] count_first;           // 16-cycle count of the last binary step
    logic       fast_first;
    logic [4:0] vpa_last;
    logic       first;                 // the first count, of band 0
    logic       recount;               // counting the end band again at a new TRIM
    logic       raised;                // TRIM stepped up in this search
    logic       lowered;

    // COUNT AND DECISION
    // The counts are whole edges, so the count runs fast when it exceeds the integer part of the
    // target.
    logic [4:0]  increment;
    logic [8:0]  sum_now;
    logic        long_count;
    logic [24:0] target;
    logic        fast;

    assign increment  = vpa - vpa_last;
    assign sum_now    = sum + {4'd0, increment};
    assign long_count = extra || level < 3'd2;
    assign target     = long_count ? {fcw, 4'd0} : {1'b0, fcw, 3'd0};
    assign fast       = sum_now > target[24:16];

    // FINAL CHOICE
    // The band with the smaller error against the 16-cycle target is taken, the lower on a tie. The
    // first neighbour's error is fixed once its count is in, so the second count is compared with
    // registered bounds, which keeps the count-to-BAND path short.
    logic [8:0]  count_low;            // band b, the faster neighbour
    logic [8:0]  count_high;           // band b + 1
    logic [4:0]  band_low;
    logic [24:0] first_error;
    logic signed [26:0] reach_high;    // target plus the first error
    logic signed [26:0] reach_low;     // target less the first error
    logic signed [11:0] ceil_high;
    logic signed [11:0] floor_high;
    logic signed [11:0] ceil_low;
    logic signed [11:0] floor_low;
    logic        pick_low;

    assign count_low   = fast_first ? count_first : sum_now;
    assign count_high  = fast_first ? sum_now : count_first;
    assign band_low    = fast_first ? band_q - 5'd1 : band_q;
    assign first_error = ({count_first, 16'd0} > {fcw, 4'd0}) ? {count_first, 16'd0} - {fcw, 4'd0} :
                                                                {fcw, 4'd0} - {count_first, 16'd0};
    assign reach_high  = $signed({2'd0, fcw, 4'd0}) + $signed({2'd0, first_error});
    assign reach_low   = $signed({2'd0, fcw, 4'd0}) - $signed({2'd0, first_error});
    assign pick_low    = fast_first ? ($signed({3'd0, sum_now}) >= ceil_high || $signed({3'd0, sum_now}) <= floor_low) :
                                      ($signed({3'd0, sum_now}) >= ceil_low && $signed({3'd0, sum_now}) <= floor_high);

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            ceil_high  <= '0;
            floor_high <= '0;
            ceil_low   <= '0;
            floor_low  <= '0;
        end else begin
            ceil_high  <= 12'((reach_high + 27'sd65535) >>> 16);
            floor_high <= 12'(reach_high >>> 16);
            ceil_low   <= 12'((reach_low + 27'sd65535) >>> 16);
            floor_low  <= 12'(reach_low >>> 16);
        end
    end

    // SEQUENCE
    logic [4:0] prefix_next;
    logic [4:0] bit_next;

    assign prefix_next = fast ? band_q : prefix;
    assign bit_next    = 5'd1 << (level - 3'd1);

    // NEXT BAND
    logic       step_end;
    logic [4:0] band_final;
    logic [4:0] band_neighbour;

    assign step_end       = phase == COUNT && count_left == 5'd1;
    assign band_final     = pick_low ? band_low : band_low + 5'd1;
    assign band_neighbour = (fast && band_q == 5'd31) ? band_q : fast ? band_q + 5'd1 : band_q - 5'd1;

    // TRIM STEPS
    // Every search first counts band 0 for 8 cycles. Band 0 still slow there steps TRIM up before the
    // binary search, which would only end on band 0 (slow devices at a low supply when cold run every
    // band below 600 MHz at the reset code); band 0 fast goes on to band 16. A search that ends on
    // band 31 still fast steps TRIM down and, once the bias has settled, searches again from band 16,
    // which ends on band 31 again if one step was not enough. A search that ends on band 0 still slow
    // steps TRIM up and counts the same band again once the bias has settled. Band 0 is the fastest band
    // and band 31 the slowest, so a recount that is still on the wrong side steps again with no
    // search. A recount that has crossed the channel keeps the band if it lies within half a band
    // step (that of the final neighbours, counted at the TRIM before), and otherwise searches again
    // from band 16, since one TRIM step spans several bands. A search never steps back against an
    // earlier step, so it cannot swing between the two ends. The half-step bounds are registered
    // like the final choice's, to keep the count-to-BAND path short.
    logic        final_count;
    logic        early_end;            // band 31 still fast at the last binary step
    logic [4:0]  end_band;
    logic        end_above;
    logic        want_up;
    logic        want_down;
    logic        step_trim;
    logic        crossed;
    logic signed [26:0] near_top;      // target plus half a band step
    logic signed [26:0] near_bottom;
    logic signed [11:0] near_ceil;
    logic signed [11:0] near_floor;
    logic        near_end;
    logic        restart;

    assign early_end   = level == 3'd0 && !extra && !recount && fast && band_q == 5'd31;
    assign final_count = recount || extra || early_end || first;
    assign end_band    = (extra && !recount) ? band_final : band_q;
    assign end_above   = (extra && !recount) ? (pick_low ? {count_low, 16'd0} > target : {count_high, 16'd0} > target) :
                                               fast;
    assign want_up     = end_band == 5'd0 && !end_above && !lowered && trim != 3'd7;
    assign want_down   = end_band == 5'd31 && end_above && !raised && trim != 3'd0;
    assign step_trim   = step_end && final_count && (want_up || want_down) && !start;
    assign trim_up     = step_trim && want_up;
    assign trim_down   = step_trim && want_down;
    assign crossed     = (band_q == 5'd0) ? fast : !fast;
    assign near_top    = $signed({2'd0, target}) + $signed({3'd0, band_edges, 15'd0});
    assign near_bottom = $signed({2'd0, target}) - $signed({3'd0, band_edges, 15'd0});
    assign near_end    = $signed({3'd0, sum_now}) >= near_ceil && $signed({3'd0, sum_now}) <= near_floor;
    assign restart     = recount && crossed && !near_end;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            near_ceil  <= '0;
            near_floor <= '0;
        end else begin
            near_ceil  <= 12'((near_bottom + 27'sd65535) >>> 16);
            near_floor <= 12'(near_top >>> 16);
        end
    end

    assign band_ahead     = start ? 5'd0 :
                            !step_end ? band_q :
                            trim_down ? 5'd16 :
                            recount ? (restart ? 5'd16 : band_q) :
                            first ? (step_trim ? band_q : 5'd16) :
                            extra ? band_final :
                            (level == 3'd0) ? band_neighbour : prefix_next | bit_next;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            level       <= '0;
            extra       <= 1'b0;
            prefix      <= '0;
            band_q      <= 5'd16;
            wait_left   <= '0;
            count_left  <= '0;
            sum         <= '0;
            count_first <= '0;
            fast_first  <= 1'b0;
            vpa_last    <= '0;
            done        <= 1'b0;
            band_edges  <= '0;
            above       <= 1'b0;
            recount     <= 1'b0;
            first       <= 1'b0;
            raised      <= 1'b0;
            lowered     <= 1'b0;
        end else begin
            vpa_last <= vpa;
            done     <= 1'b0;

            if (start) begin
                phase     <= WAIT;
                level     <= 3'd4;
                extra     <= 1'b0;
                prefix    <= '0;
                band_q    <= 5'd0;
                wait_left <= 2'd3;
                recount   <= 1'b0;
                first     <= 1'b1;
                raised    <= 1'b0;
                lowered   <= 1'b0;
            end else begin
                case (phase)
                    WAIT: begin
                        if (wait_left != 2'd1)
                            wait_left <= wait_left - 2'd1;
                        if (wait_left == 2'd1 && trim_settled) begin
                            phase      <= COUNT;
                            count_left <= long_count ? 5'd16 : 5'd8;
                            sum        <= '0;
                        end
                    end

                    COUNT: begin
                        sum        <= sum_now;
                        count_left <= count_left - 5'd1;
                        if (count_left == 5'd1) begin
                            phase     <= WAIT;
                            wait_left <= 2'd3;
                            if (extra && !recount) begin
                                band_edges <= (count_low > count_high) ? count_low - count_high : 9'd0;
                                above      <= end_above;
                            end
                            if (step_trim && want_down) begin
                                band_edges <= '0;
                                extra      <= 1'b0;
                                level      <= 3'd4;
                                prefix     <= '0;
                                band_q     <= 5'd16;
                                lowered    <= 1'b1;
                            end else if (step_trim) begin
                                if (first)
                                    band_edges <= '0;
                                band_q  <= end_band;
                                extra   <= 1'b0;
                                first   <= 1'b0;
                                recount <= 1'b1;
                                raised  <= 1'b1;
                            end else if (first) begin
                                first  <= 1'b0;
                                band_q <= 5'd16;
                            end else if (recount) begin
                                recount <= 1'b0;
                                if (restart) begin
                                    level  <= 3'd4;
                                    prefix <= '0;
                                    band_q <= 5'd16;
                                end else begin
                                    phase <= IDLE;
                                    done  <= 1'b1;
                                    above <= fast;
                                end
                            end else if (extra) begin
                                phase      <= IDLE;
                                done       <= 1'b1;
                                band_q     <= band_final;
                            end else if (level == 3'd0) begin
                                count_first <= sum_now;
                                fast_first  <= fast;
                                extra       <= 1'b1;
                                if (fast && band_q == 5'd31) begin
                                    phase      <= IDLE;
                                    done       <= 1'b1;
                                    band_edges <= '0;
                                    above      <= 1'b1;
                                end else begin
                                    band_q <= fast ? band_q + 5'd1 : band_q - 5'd1;
                                end
                            end else begin
                                prefix <= prefix_next;
                                band_q <= prefix_next | bit_next;
                                level  <= level - 3'd1;
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    assign band   = band_q;

endmodule
