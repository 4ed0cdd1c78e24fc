`timescale 1ns / 1fs

// Real-number models of the Funsync analog blocks, fed by tables measured at the corner.

// TABLE READING
package funsync_table;

    // Tables are found in the folder given as +tables=FOLDER.
    function automatic integer open(input string file);
        string folder;
        if (!$value$plusargs("tables=%s", folder))
            folder = ".";
        open = $fopen({folder, "/", file}, "r");
        if (open == 0)
            $fatal(1, "model table %s/%s not found", folder, file);
    endfunction

    // Value of a "name value" line
    function automatic real scalar(input string file, input string key);
        integer handle;
        integer found;
        string  name;
        real    value;
        handle = open(file);
        scalar = 0.0;
        found  = 0;
        while (!$feof(handle) && found == 0)
            if ($fscanf(handle, "%s %f\n", name, value) == 2 && name == key) begin
                scalar = value;
                found  = 1;
            end
        $fclose(handle);
        if (found == 0)
            $fatal(1, "model table %s has no %s", file, key);
    endfunction

    // Bands at which trim_ratio.txt gives each TRIM code's ratio; the model interpolates between them
    function automatic int trim_band(input int column);
        trim_band = (column == 0) ? 0 : (column == 1) ? 8 : (column == 2) ? 16 : 31;
    endfunction

    // Ratio of one TRIM code at TRIM_BANDS[column], from the "trimK r0 r8 r16 r31" lines after a
    // "bands 0 8 16 31" line and comment lines that begin with #
    function automatic real trim_ratio(input int code, input int column);
        integer handle;
        string  line;
        int     key;
        int     bands [0:3];
        real    value [0:3];
        bit     banded;
        handle     = open("trim_ratio.txt");
        trim_ratio = 0.0;
        banded     = 1'b0;
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0 || line.len() < 2 || line.substr(0, 0) == "#")
                continue;
            if (!banded) begin
                if ($sscanf(line, "bands %d %d %d %d", bands[0], bands[1], bands[2], bands[3]) != 4 ||
                    bands[0] != trim_band(0) || bands[1] != trim_band(1) || bands[2] != trim_band(2) ||
                    bands[3] != trim_band(3))
                    $fatal(1, "trim_ratio.txt: expected the line bands 0 8 16 31, read %s", line);
                banded = 1'b1;
                continue;
            end
            if ($sscanf(line, "trim%d %f %f %f %f", key, value[0], value[1], value[2], value[3]) != 5 ||
                value[0] <= 0.0 || value[1] <= 0.0 || value[2] <= 0.0 || value[3] <= 0.0)
                $fatal(1, "trim_ratio.txt: unreadable line %s", line);
            if (key == code)
                trim_ratio = value[column];
        end
        $fclose(handle);
        if (trim_ratio == 0.0)
            $fatal(1, "trim_ratio.txt has no TRIM %0d", code);
    endfunction

endpackage

// BIAS
// A TRIM change reaches the ring after the whole start time, a bound on the partial change of one step.
module funsync_model_bias (
    input  logic       bias_en,
    input  logic [2:0] trim,
    output logic       vbn_ready,
    output logic [2:0] trim_settled
);

    real start;

    initial begin
        start        = funsync_table::scalar("blocks.txt", "bias_start");
        vbn_ready    = 1'b0;
        trim_settled = trim;
    end

    always @(bias_en)
        if (bias_en)
            vbn_ready <= #(start) 1'b1;
        else
            vbn_ready <= 1'b0;

    always @(trim)
        trim_settled <= #(start) trim;

endmodule


// DCO
module funsync_model_dco (
    input  logic       vbn_ready,
    input  logic [2:0] trim,
    input  logic [4:0] band,
    input  logic [7:0] fine,
    input  logic       en,
    output logic       ckv
);

    real    period [0:8191];   // ns, band-major
    real    ratio [0:7][0:31]; // frequency at each TRIM code and band over that at the table's own code
    real    pushing;           // Hz/V at the corner supply
    real    jitter;            // ns rms, each period on its own
    real    supply_offset;     // V, set from the testbench for a supply ramp
    real    kick;              // ns added once to the next high phase, set from the testbench for a slip
    real    extra;
    integer handle;
    integer seed;

    // One random draw a half period, with half the variance of a period each.
    function automatic real half_period();
        real frequency;
        real draw;
        frequency   = ratio[trim][band] * 1.0e9 / period[{band, fine}] + pushing * supply_offset;
        draw        = real'($dist_normal(seed, 0, 1000000)) * 1.0e-6;
        half_period = 0.5e9 / frequency + draw * jitter * 0.7071068;
    endfunction

    initial begin
        handle = funsync_table::open("dco_period.txt");
        for (int k = 0; k < 8192; k++)
            if ($fscanf(handle, "%f\n", period[k]) != 1 || period[k] <= 0.0)
                $fatal(1, "dco_period.txt: line %0d unreadable", k + 1);
        $fclose(handle);
        // linear in the band between the bands of the table
        for (int k = 0; k < 8; k++)
            for (int j = 0; j < 3; j++) begin
                real low;
                real high;
                low  = funsync_table::trim_ratio(k, j);
                high = funsync_table::trim_ratio(k, j + 1);
                for (int b = funsync_table::trim_band(j); b <= funsync_table::trim_band(j + 1); b++)
                    ratio[k][b] = low + (high - low) * real'(b - funsync_table::trim_band(j)) /
                                  real'(funsync_table::trim_band(j + 1) - funsync_table::trim_band(j));
            end
        pushing       = funsync_table::scalar("blocks.txt", "pushing");
        jitter        = funsync_table::scalar("blocks.txt", "jitter");
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        supply_offset = 0.0;
        kick          = 0.0;
        ckv           = 1'b0;
    end

    // The ring needs its bias, so without VBN the enable does nothing.
    always begin
        wait (en === 1'b1 && vbn_ready === 1'b1);
        while (en === 1'b1) begin
            ckv   = 1'b1;
            extra = kick;
            kick  = 0.0;
            #(half_period() + extra);
            ckv = 1'b0;
            #(half_period());
        end
    end

endmodule


// DTC
module funsync_model_dtc (
    input  logic       fref,
    input  logic [8:0] code,
    output logic       fref_dly
);

    real rise [0:511];         // ns
    real fall [0:511];
    integer handle;

    initial begin
        handle = funsync_table::open("dtc_delay.txt");
        for (int k = 0; k < 512; k++)
            if ($fscanf(handle, "%f %f\n", rise[k], fall[k]) != 2 || rise[k] <= 0.0 || fall[k] <= 0.0)
                $fatal(1, "dtc_delay.txt: line %0d unreadable", k + 1);
        $fclose(handle);
        fref_dly = 1'b0;
    end

    // Each edge takes the delay of the code it finds on its way in.
    always @(posedge fref)
        fref_dly <= #(rise[code]) 1'b1;

    always @(negedge fref)
        fref_dly <= #(fall[code]) 1'b0;

endmodule


// VARIABLE-PHASE COUNTER
module funsync_model_vpa #(
    parameter real CLOCK_TO_Q = 0.2        // ns
) (
    input  logic       ckv,
    input  logic       rst_n,
    output logic [4:0] count,
    output logic       div32
);

    logic [4:0] state;

    initial state = 5'd0;

    always @(posedge ckv or negedge rst_n)
        if (!rst_n)
            state <= 5'd0;
        else
            state <= state + 5'd1;

    always @(state)
        count <= #(CLOCK_TO_Q) state;

    assign div32 = count[4];

endmodule


// SNAPSHOT GATE, CKR RETIMER, VPA SAMPLE AND FLASH TDC
module funsync_model_snapshot #(
    parameter real        CKVS_DELAY     = 0.05,  // ns, CKV to CKVS
    parameter real        TDC_DELAY      = 0.15,  // ns, CKVS to the TDC outputs
    parameter bit         RETIME_START   = 1'b0,  // power-up state of both CKR retimer flip-flops
    parameter logic [7:0] TDC_WORD_START = 8'd0   // TDC outputs from power-up to the first CKVS
) (
    input  logic       fref_dly,
    input  logic       ckv,
    input  logic [4:0] count,
    output logic       ckvs,
    output logic       ckr,
    output logic [4:0] vpa,
    output logic [7:0] tdc
);

    real     setup;
    real     edges [1:8];      // ns after FREF_DLY, reading at least k from edges[k]
    real     ckr_delay;        // ns after the second CKV edge that follows CKVS
    real     gate_delay;       // ns from FREF_DLY to the CKV edge taken, read by the testbench
    realtime gate_time;
    logic    armed;
    logic    sampling;
    int      retime;           // CKV rising edges since CKVS, 0 when idle
    int      stale;            // CKV rising edges still due before the retimers drop a high power-up state

    function automatic logic [7:0] thermometer(input real delay);
        thermometer = 8'd0;
        for (int k = 1; k <= 8; k++)
            if (delay >= edges[k])
                thermometer[k-1] = 1'b1;
    endfunction

    initial begin
        setup     = funsync_table::scalar("blocks.txt", "setup");
        ckr_delay = funsync_table::scalar("blocks.txt", "ckr_delay");
        for (int k = 1; k <= 8; k++)
            edges[k] = funsync_table::scalar("blocks.txt", $sformatf("edge%0d", k));
        ckvs       = 1'b0;
        gate_delay = 0.0;
        ckr        = 1'b0;
        vpa      = 5'd0;
        tdc      = TDC_WORD_START;
        armed    = 1'b0;
        sampling = 1'b0;
        retime   = 0;
        stale    = RETIME_START ? 2 : 0;
    end

    // The retimers have no reset and the DCO holds CKV low while it is off, so a high power-up
    // state lets CKR follow FREF_DLY until two CKV edges have passed. The FREF_DLY path through
    // the CKR gate is not in the tables, so it takes the retimer's CKR delay.
    always @(posedge fref_dly) begin
        gate_time = $realtime;
        armed     = 1'b1;
        if (stale > 0)
            ckr <= #(ckr_delay) 1'b1;
    end

    always @(negedge fref_dly) begin
        armed = 1'b0;
        ckr  <= 1'b0;
    end

    // GATE AND RETIMER
    // At the first CKV edge the second retimer takes the first one's high state, and at the second
    // the done flag's low of the first edge, so CKR falls until the gate's own retime raises it.
    always @(posedge ckv) begin
        if (stale > 0) begin
            stale = stale - 1;
            if (stale == 0)
                ckr <= #(ckr_delay) 1'b0;
        end

        if (retime > 0) begin
            retime = retime + 1;
            if (retime == 3) begin
                ckr   <= #(ckr_delay) 1'b1;
                retime = 0;
            end
        end

        if (armed && $realtime - gate_time >= setup) begin
            armed      = 1'b0;
            retime     = 1;
            sampling   = 1'b1;
            gate_delay = $realtime - gate_time;
            ckvs    <= #(CKVS_DELAY) 1'b1;
            tdc     <= #(TDC_DELAY) thermometer($realtime - gate_time);
        end
    end

    // VPA SAMPLE
    always @(negedge ckv)
        if (sampling) begin
            sampling = 1'b0;
            ckvs    <= #(CKVS_DELAY) 1'b0;
            vpa     <= count;
        end

endmodule
