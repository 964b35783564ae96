// Pulse record stimulus for the model
`timescale 1ps / 1fs

module pulse_top;

    localparam real PERIOD_PS = 10000.0;
    localparam real EDGE_PS = 50.0;
    localparam real FIRST_RISE_PS = 5000.0;
    localparam real RESET_PS = 25000.0;
    localparam real LEAD_IN_PS = 1000.0;
    localparam real VDD = 1.8;
    localparam int START_LIMIT = 200;

    wire vdd;
    wire vss;
    logic clk_in = 1'b0;
    logic rst_n;
    logic tx_en = 1'b1;
    logic [2:0] trim_in = 3'd5;
    real out;

    betuwa_model dut (
        .vdd    (vdd),
        .vss    (vss),
        .clk_in (clk_in),
        .out    (out),
        .tx_en  (tx_en),
        .trim_in(trim_in),
        .rst_n  (rst_n)
    );

    // Clock voltage with 50 ps linear edges, crossing mid-level where clk_in toggles
    function automatic real clock_volts(input real time_ps);
        real phase;
        phase = time_ps - FIRST_RISE_PS + PERIOD_PS;
        phase = phase - PERIOD_PS * $floor(phase / PERIOD_PS);
        if (phase < EDGE_PS / 2) return VDD * (0.5 + phase / EDGE_PS);
        if (phase < PERIOD_PS / 2 - EDGE_PS / 2) return VDD;
        if (phase < PERIOD_PS / 2 + EDGE_PS / 2) return VDD * (0.5 - (phase - PERIOD_PS / 2) / EDGE_PS);
        if (phase < PERIOD_PS - EDGE_PS / 2) return 0.0;
        return VDD * (0.5 + (phase - PERIOD_PS) / EDGE_PS);
    endfunction

    initial begin
        #(FIRST_RISE_PS);
        forever begin
            clk_in = ~clk_in;
            #(PERIOD_PS / 2);
        end
    end

    initial begin
        string record;
        int code, periods, handle, points;
        real start_ps, stop_ps, sample_ps;

        // read the run settings
        if (!$value$plusargs("record=%s", record)) $fatal(1, "pulse_top: no +record=FILE");
        if (!$value$plusargs("code=%d", code)) code = 5;
        if (!$value$plusargs("periods=%d", periods)) periods = 8;
        if (code < 0 || code > 7) $fatal(1, "pulse_top: code %0d is not 0 to 7", code);
        if (periods < 1) $fatal(1, "pulse_top: periods must be at least 1");
        trim_in = code;
        $display("pulse_top: code %0d, %0d periods recorded", code, periods);

        // Assert the reset after time zero, so that the reset edge is seen, and release it
        // after two clock edges.
        #1;
        rst_n = 1'b0;
        #(RESET_PS - 1);
        rst_n = 1'b1;

        // wait for the first pulse
        fork
            wait (dut.pulses > 0);
            begin
                #(START_LIMIT * PERIOD_PS);
                $fatal(1, "pulse_top: no pulse fired in %0d periods", START_LIMIT);
            end
        join_any
        disable fork;
        $display("pulse_top: first firing at %0.3f ns, code %0d", dut.last_fire_ps / 1000.0, dut.last_code);

        // record from shortly before the next rising edge
        start_ps = FIRST_RISE_PS + PERIOD_PS * ($floor(($realtime - FIRST_RISE_PS) / PERIOD_PS) + 1.0);
        stop_ps = start_ps + periods * PERIOD_PS;
        start_ps -= LEAD_IN_PS;
        handle = $fopen(record, "w");
        if (handle == 0) $fatal(1, "pulse_top: cannot write %s", record);

        // Sample half a picosecond after each model update, so the value written is the settled one.
        #(start_ps - $realtime + 0.5);
        points = 0;
        while ($realtime <= stop_ps + 0.5) begin
            sample_ps = $realtime;
            $fdisplay(handle, "%0d\t%.15e", points, sample_ps * 1.0e-12);
            $fdisplay(handle, "\t%.15e", clock_volts(sample_ps));
            $fdisplay(handle, "\t%.15e", out);
            points++;
            #1;
        end
        $fclose(handle);

        $display("pulse_top: pulses %0d, stray firings %0d, late lobes %0d, unknown firings %0d, cut firings %0d",
                 dut.pulses, dut.stray_firings, dut.late_lobes, dut.unknown_firings, dut.cut_firings);
        $display("pulse_top: record %0d points from %0.4f to %0.4f ns", points,
                 (start_ps + 0.5) / 1000.0, (stop_ps + 0.5) / 1000.0);
        $finish;
    end

endmodule
