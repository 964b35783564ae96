// Control logic testbench on the model
`timescale 1ps / 1fs

module control_tb;

    localparam real PERIOD = 10000.0;
    localparam real NEVER = 1.0e30;

    wire vdd;
    wire vss;
    logic clk_in;
    logic rst_n;
    logic tx_en;
    logic [2:0] trim_in;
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

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    bit armed = 1'b0;
    bit [7:0] presented = '0;
    real trim_changed_at = -NEVER;
    real deadline = NEVER;
    int sampled = 0;
    int disable_count = 0;
    logic fire_n_now = 1'bx;
    logic fire_n_before = 1'bx;
    real fire_n_changed_at = -1.0;

    function automatic real now_ns();
        return $realtime / 1000.0;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f ns: %s", now_ns(), what);
        $fflush();
    endtask

    // Print progress at once, as vvp buffers its output into a pipe
    task automatic progress(input string text);
        $display("control_tb: %s", text);
        $fflush();
    endtask

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) fail(what);
    endtask

    // Clock
    // clk_in stays unknown for the first 2 ns, as at power-up.
    initial begin
        clk_in = 1'bx;
        #2000;
        clk_in = 1'b0;
        forever begin
            #(PERIOD / 2);
            clk_in = ~clk_in;
        end
    end

    // Count clk_sq edges that sample the enable high
    always @(posedge dut.clk_sq) if (tx_en === 1'b1) sampled++;

    // Synchronised disable
    // tx_en is synchronised by two flops, so the disable takes effect at the second rising
    // clk_sq edge after it falls, and firing must end within three clocks of that edge.
    always @(tx_en) begin
        disable_count++;
        deadline = NEVER;
        if (tx_en === 1'b0) begin
            fork
                begin : wait_sync
                    int seen;
                    seen = disable_count;
                    @(posedge dut.clk_sq);
                    @(posedge dut.clk_sq);
                    if (seen == disable_count) deadline = $realtime + 3.0 * PERIOD;
                end
            join_none
        end
    end

    // Keep the value fire_n held before the current time step
    always @(dut.fire_n) begin
        fire_n_before = fire_n_now;
        fire_n_now = dut.fire_n;
        fire_n_changed_at = $realtime;
    end

    function automatic logic fire_n_held();
        return fire_n_changed_at == $realtime ? fire_n_before : fire_n_now;
    endfunction

    // Held trim code
    always @(dut.trim) begin
        if (rst_n === 1'b1 && !$isunknown(dut.trim)) begin
            check(fire_n_held() !== 1'b0,
                  $sformatf("held trim changed to %0d while fire_n was low", dut.trim));
            check(presented[dut.trim],
                  $sformatf("held trim %0d is a code that trim_in never presented whole (torn)", dut.trim));
        end
        trim_changed_at = $realtime;
    end

    // Every firing
    always @(dut.pulses) begin
        if (dut.pulses > 0) begin
            check(dut.last_fire_ps - trim_changed_at >= dut.control.HOLD_PERIODS * PERIOD,
                  $sformatf("pulse at %0.3f ns fired %0.3f ns after the held trim changed",
                            dut.last_fire_ps / 1000.0, (dut.last_fire_ps - trim_changed_at) / 1000.0));
            check(dut.last_fire_ps <= deadline,
                  $sformatf("pulse at %0.3f ns fired more than 3 clocks after the synchronised disable",
                            dut.last_fire_ps / 1000.0));
        end
    end

    always @(dut.stray_firings)
        if (dut.stray_firings > 0)
            fail($sformatf("pulse at %0.3f ns was fired by fire_n, not by a clock edge", dut.last_fire_ps / 1000.0));

    always @(dut.late_lobes)
        if (dut.late_lobes > 0) fail("a lobe lies in the second half period");

    // Unknown outputs after the first reset
    always @(dut.fire_n or dut.trim)
        if (armed && ($isunknown(dut.fire_n) || $isunknown(dut.trim))) begin
            unknown_outputs++;
            $display("UNKNOWN at %0.3f ns: fire_n %b, trim %b", now_ns(), dut.fire_n, dut.trim);
        end

    always @(dut.unknown_firings)
        if (armed && dut.unknown_firings > 0) begin
            unknown_outputs++;
            $display("UNKNOWN at %0.3f ns: the model saw an unknown firing", now_ns());
        end

    // Stimulus helpers
    task automatic at_clock(input real phase);
        @(posedge clk_in);
        #(phase);
    endtask

    task automatic wait_clocks(input int count);
        repeat (count) @(posedge clk_in);
    endtask

    // Set a code and wait until it is held and settled
    task automatic settle_trim(input logic [2:0] code);
        trim_in = code;
        presented[code] = 1'b1;
        wait_clocks(5 + dut.control.HOLD_PERIODS);
        check(dut.trim === code, $sformatf("held trim is %0d, not %0d, after settling", dut.trim, code));
    endtask

    // Burst of tx_en from one clock phase to another
    task automatic burst(input int clocks, input real rise_phase, input real fall_phase, input string name);
        int first_pulse, first_sample, fired, wanted;
        at_clock(rise_phase);
        first_pulse = dut.pulses;
        first_sample = sampled;
        tx_en = 1'b1;
        #(clocks * PERIOD - rise_phase);
        @(posedge clk_in);
        #(fall_phase);
        tx_en = 1'b0;
        wanted = sampled - first_sample;
        wait_clocks(8);
        fired = dut.pulses - first_pulse;
        check(fired >= wanted - 1 && fired <= wanted + 1,
              $sformatf("%s: %0d pulses for an enable sampled high on %0d clocks", name, fired, wanted));
    endtask

    // Burst with both enable edges a few ps from a clk_sq edge
    task automatic burst_near_edge(input int clocks, input real offset, input bit falling);
        int first_pulse, first_sample, fired, wanted;
        if (falling) @(negedge dut.clk_sq);
        else @(posedge dut.clk_sq);
        #(PERIOD + offset);
        first_pulse = dut.pulses;
        first_sample = sampled;
        tx_en = 1'b1;
        #(clocks * PERIOD);
        tx_en = 1'b0;
        wanted = sampled - first_sample;
        wait_clocks(8);
        fired = dut.pulses - first_pulse;
        check(fired >= wanted - 1 && fired <= wanted + 1,
              $sformatf("enable %0.0f ps from a %s clk_sq edge: %0d pulses for %0d sampled clocks",
                        offset, falling ? "falling" : "rising", fired, wanted));
    endtask

    // Assert the reset and check the outputs at once
    task automatic reset_now(input string name);
        rst_n = 1'b0;
        presented[dut.control.RESET_CODE] = 1'b1;
        #1;
        check(dut.fire_n === 1'b1, $sformatf("%s: fire_n is %b 1 ps after reset", name, dut.fire_n));
        check(dut.trim === dut.control.RESET_CODE,
              $sformatf("%s: trim is %b, not the reset code, 1 ps after reset", name, dut.trim));
    endtask

    // Change trim_in with its bits skewed
    task automatic skewed_trim(input logic [2:0] code, input real skew0, input real skew1, input real skew2);
        fork
            begin #(skew0); trim_in[0] = code[0]; end
            begin #(skew1); trim_in[1] = code[1]; end
            begin #(skew2); trim_in[2] = code[2]; end
        join
    endtask

    // Tests
    initial begin : tests
        real skews [0:4][0:2];
        logic [2:0] pairs [0:1][0:1];
        int pulses_at_reset;

        // power-up with every input unknown
        progress("power-up with every input unknown, then reset");
        rst_n = 1'bx;
        tx_en = 1'bx;
        trim_in = 3'bxxx;
        #2000;
        tx_en = 1'b0;
        trim_in = dut.control.RESET_CODE;
        reset_now("power-up");
        armed = 1'b1;
        if (($isunknown(dut.fire_n) || $isunknown(dut.trim))) begin
            unknown_outputs++;
            $display("UNKNOWN at %0.3f ns: fire_n %b, trim %b after reset", now_ns(), dut.fire_n, dut.trim);
        end
        wait_clocks(3);
        #(PERIOD * 0.37);
        rst_n = 1'b1;
        wait_clocks(3);
        check(dut.pulses == 0, $sformatf("%0d pulses fired around the power-up reset", dut.pulses));

        // bursts of every length
        progress("bursts of 1 to 12 clocks");
        settle_trim(dut.control.RESET_CODE);
        for (int length = 1; length <= 12; length++)
            burst(length, 0.25 * PERIOD, 0.25 * PERIOD, $sformatf("burst of %0d clocks", length));

        // enable and disable at every phase
        progress("enable and disable at every tenth of a period");
        for (int rise = 0; rise < 10; rise++)
            for (int fall = 0; fall < 10; fall++)
                burst(2, rise * PERIOD / 10.0, fall * PERIOD / 10.0,
                      $sformatf("enable at %0d/10, disable at %0d/10 of a period", rise, fall));

        progress("enable and disable within 3 ps of a clk_sq edge");
        for (int offset = -3; offset <= 3; offset++) begin
            burst_near_edge(3, offset, 1'b0);
            burst_near_edge(3, offset, 1'b1);
        end

        // reset at each phase of a burst
        progress("reset at every tenth of a period through a burst");
        for (int step = 0; step < 60; step++) begin
            settle_trim(3'd2);
            at_clock(0.25 * PERIOD);
            tx_en = 1'b1;
            #(step * PERIOD / 10.0);
            pulses_at_reset = dut.pulses;
            reset_now($sformatf("reset %0d/10 periods into a burst", step));
            wait_clocks(2);
            #(PERIOD * 0.61);
            check(dut.pulses == pulses_at_reset,
                  $sformatf("%0d pulses fired while reset was asserted", dut.pulses - pulses_at_reset));
            tx_en = 1'b0;
            rst_n = 1'b1;
            wait_clocks(4);
        end

        // trim changes around the start of firing
        // Each case centres the skewed change on one clk_sq edge, from three clocks before the
        // enable rises to three clocks after, stepping half a period from one case to the next.
        progress("trim changes around the start of firing, bits skewed up to a quarter period");
        skews = '{'{0.0, 0.0, 0.0}, '{1249.0, 1249.0, 1249.0}, '{1251.0, 1251.0, 1251.0},
                  '{0.0, 1250.0, 2500.0}, '{2500.0, 0.0, 1250.0}};
        pairs = '{'{3'd3, 3'd4}, '{3'd6, 3'd1}};
        for (int pair = 0; pair < 2; pair++)
            for (int pattern = 0; pattern < 5; pattern++)
                for (int half = -6; half <= 6; half++) begin
                    presented = '0;
                    settle_trim(pairs[pair][0]);
                    presented[pairs[pair][1]] = 1'b1;
                    at_clock(0.25 * PERIOD);
                    fork
                        begin
                            #(0.25 * PERIOD + dut.squarer_ps + (half + 6) * 0.5 * PERIOD - 1250.0);
                            skewed_trim(pairs[pair][1], skews[pattern][0], skews[pattern][1], skews[pattern][2]);
                        end
                        begin
                            #(3.0 * PERIOD);
                            tx_en = 1'b1;
                            #(6.0 * PERIOD);
                            tx_en = 1'b0;
                        end
                    join
                    wait_clocks(6 + dut.control.HOLD_PERIODS);
                    check(dut.trim === pairs[pair][1],
                          $sformatf("trim %0d to %0d, pattern %0d, half period %0d: held code %0d after the burst",
                                    pairs[pair][0], pairs[pair][1], pattern, half, dut.trim));
                end

        // summary
        wait_clocks(2);
        progress($sformatf("%0d checks, %0d pulses, %0d with c1 cut short", checks, dut.pulses, dut.cut_firings));
        $display("control_tb: summary failures %0d unknown_outputs %0d", failures, unknown_outputs);
        $finish;
    end

endmodule
