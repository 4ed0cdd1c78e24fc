// SPI register block, mode 0, 24-bit frames.
module funsync_spi #(
    parameter logic [20:0] FCW_RESET       = 21'd1028915,
    parameter logic [8:0]  MODE_RESET      = 9'd0,
    parameter logic [4:0]  BAND_RESET      = 5'd16,
    parameter logic [15:0] INTEGRAL_RESET  = 16'h8000,
    parameter logic [7:0]  FINE_RESET      = 8'd128,
    parameter logic [7:0]  BIAS_WAIT_RESET = 8'd10,
    parameter logic [15:0] K_REF_RESET     = 16'd29408,
    parameter logic [7:0]  TDC_STAGE_RESET = 8'd108,
    parameter logic [15:0] DCO_GAIN_RESET  = 16'd34871,
    parameter logic [15:0] STEP_UP_RESET   = 16'hdff7,
    parameter logic [15:0] STEP_DOWN_RESET = 16'd9136,
    parameter logic [2:0]  TRIM_RESET      = 3'd1
) (
    input  logic        por_n,
    input  logic        sclk,
    input  logic        scs_n,
    input  logic        sdi,
    output logic        sdo,

    // configuration, SCS_N domain
    output logic [20:0] fcw_valid,     // last accepted FCW, 5.16
    output logic        load_toggle,
    output logic        clear_toggle,
    output logic        fcw_refused,
    output logic [8:0]  mode,
    output logic        mode_toggle,
    output logic [4:0]  band_set,
    output logic [7:0]  fine_set,
    output logic [7:0]  bias_wait,
    output logic [15:0] k_ref_preset,
    output logic [7:0]  tdc_stage,
    output logic [15:0] dco_gain,
    output logic [4:0]  stored_band_set,
    output logic [15:0] stored_integral_set,
    output logic [15:0] stored_k_ref_set,
    output logic [15:0] stored_gain_set,
    output logic [15:0] stored_step_up_set,
    output logic [15:0] stored_step_down_set,
    output logic [2:0]  stored_trim_set,
    output logic [6:0]  stored_toggles,   // band, integral, K_REF, gain, step up, step down, TRIM

    // status, held steady by the loop while SCS_N is low
    input  logic [15:0] status,
    input  logic [15:0] k_ref,
    input  logic [15:0] track_count,
    input  logic [15:0] gain_measured,
    input  logic [2:0]  trim,
    input  logic [4:0]  stored_band,
    input  logic [15:0] stored_integral,
    input  logic [15:0] stored_k_ref,
    input  logic [15:0] stored_gain,
    input  logic [15:0] stored_step_up,
    input  logic [15:0] stored_step_down,
    input  logic [2:0]  stored_trim
);

    localparam logic [20:0] FCW_LOW  = 21'd786432;    // 12.0
    localparam logic [20:0] FCW_HIGH = 21'd1048576;   // 16.0

    // SHIFT REGISTER AND EDGE COUNT
    // SCLK edges are counted without a clear. Each frame end keeps the count, and the edges of a
    // frame are the difference, so no flop is reset by SCS_N and an empty frame needs no edge.
    logic [23:0] shift;
    logic [15:0] total;
    logic [15:0] frame_base;
    logic [15:0] position;      // edges so far in this frame
    logic        complete;

    always_ff @(posedge sclk or negedge por_n) begin
        if (!por_n) begin
            shift <= '0;
            total <= '0;
        end else if (!scs_n) begin
            shift <= {shift[22:0], sdi};
            total <= total + 16'd1;
        end
    end

    assign position = total - frame_base;
    assign complete = position == 16'd24;

    // REGISTERS
    logic [4:0]  fcw_int;
    logic [15:0] fcw_frac;
    logic        write;
    logic [6:0]  address;
    logic [15:0] data;
    logic [20:0] fcw_requested;

    assign write         = shift[23];
    assign address       = shift[22:16];
    assign data          = shift[15:0];
    assign fcw_requested = {fcw_int, fcw_frac};

    always_ff @(posedge scs_n or negedge por_n) begin
        if (!por_n) begin
            frame_base   <= '0;
            fcw_int      <= FCW_RESET[20:16];
            fcw_frac     <= FCW_RESET[15:0];
            fcw_valid    <= FCW_RESET;
            load_toggle  <= 1'b0;
            clear_toggle <= 1'b0;
            fcw_refused  <= 1'b0;
            mode         <= MODE_RESET;
            mode_toggle  <= 1'b0;
            band_set     <= BAND_RESET;
            fine_set     <= FINE_RESET;
            bias_wait    <= BIAS_WAIT_RESET;
            k_ref_preset <= K_REF_RESET;
            tdc_stage    <= TDC_STAGE_RESET;
            dco_gain     <= DCO_GAIN_RESET;
            stored_band_set     <= BAND_RESET;
            stored_integral_set <= INTEGRAL_RESET;
            stored_k_ref_set    <= K_REF_RESET;
            stored_gain_set     <= DCO_GAIN_RESET;
            stored_step_up_set  <= STEP_UP_RESET;
            stored_step_down_set <= STEP_DOWN_RESET;
            stored_trim_set     <= TRIM_RESET;
            stored_toggles      <= '0;
        end else begin
            frame_base <= total;
            if (complete && write) begin
                case (address)
                    7'h01: fcw_int      <= data[4:0];
                    7'h02: fcw_frac     <= data;
                    7'h03: begin
                        if (fcw_requested >= FCW_LOW && fcw_requested <= FCW_HIGH) begin
                            fcw_valid   <= fcw_requested;
                            load_toggle <= !load_toggle;
                        end else begin
                            fcw_refused <= 1'b1;
                        end
                    end
                    7'h04: begin
                        mode        <= data[8:0];
                        mode_toggle <= !mode_toggle;
                    end
                    7'h05: band_set     <= data[4:0];
                    7'h06: fine_set     <= data[7:0];
                    7'h07: bias_wait    <= data[7:0];
                    7'h08: k_ref_preset <= data;
                    7'h09: tdc_stage    <= data[7:0];
                    7'h0a: dco_gain     <= data;
                    7'h13: begin
                        fcw_refused  <= 1'b0;
                        clear_toggle <= !clear_toggle;
                    end
                    7'h14: begin
                        stored_band_set   <= data[4:0];
                        stored_toggles[0] <= !stored_toggles[0];
                    end
                    7'h15: begin
                        stored_integral_set <= data;
                        stored_toggles[1]   <= !stored_toggles[1];
                    end
                    7'h16: begin
                        stored_k_ref_set  <= data;
                        stored_toggles[2] <= !stored_toggles[2];
                    end
                    7'h17: begin
                        stored_gain_set   <= data;
                        stored_toggles[3] <= !stored_toggles[3];
                    end
                    7'h18: begin
                        stored_step_up_set <= data;
                        stored_toggles[4]  <= !stored_toggles[4];
                    end
                    7'h19: begin
                        stored_step_down_set <= data;
                        stored_toggles[5]    <= !stored_toggles[5];
                    end
                    7'h1a: begin
                        stored_trim_set   <= data[2:0];
                        stored_toggles[6] <= !stored_toggles[6];
                    end
                    default: ;
                endcase
            end
        end
    end

    // READ DATA
    logic [6:0]  read_address;
    logic [15:0] read_value;
    logic [15:0] read_shift;

    assign read_address = shift[6:0];

    always_comb begin
        case (read_address)
            7'h00:   read_value = 16'h0f51;
            7'h01:   read_value = {11'd0, fcw_int};
            7'h02:   read_value = fcw_frac;
            7'h04:   read_value = {7'd0, mode};
            7'h05:   read_value = {11'd0, band_set};
            7'h06:   read_value = {8'd0, fine_set};
            7'h07:   read_value = {8'd0, bias_wait};
            7'h08:   read_value = k_ref_preset;
            7'h09:   read_value = {8'd0, tdc_stage};
            7'h0a:   read_value = dco_gain;
            7'h0b:   read_value = gain_measured;
            7'h0c:   read_value = {13'd0, trim};
            7'h10:   read_value = status;
            7'h11:   read_value = k_ref;
            7'h12:   read_value = track_count;
            7'h14:   read_value = {11'd0, stored_band};
            7'h15:   read_value = stored_integral;
            7'h16:   read_value = stored_k_ref;
            7'h17:   read_value = stored_gain;
            7'h18:   read_value = stored_step_up;
            7'h19:   read_value = stored_step_down;
            7'h1a:   read_value = {13'd0, stored_trim};
            default: read_value = 16'd0;
        endcase
    end

    // SDO changes on the falling edge, one bit ahead of the master's rising-edge sample.
    always_ff @(negedge sclk or negedge por_n) begin
        if (!por_n) begin
            sdo        <= 1'b0;
            read_shift <= '0;
        end else if (!scs_n) begin
            if (position == 16'd8) begin
                sdo        <= read_value[15];
                read_shift <= {read_value[14:0], 1'b0};
            end else if (position > 16'd8 && position < 16'd24) begin
                sdo        <= read_shift[15];
                read_shift <= {read_shift[14:0], 1'b0};
            end
        end
    end

endmodule
