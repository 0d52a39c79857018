// Trim search testbench

`timescale 1ns/1ps

module efpa_trim_sar_tb;

    localparam realtime PERIOD = 5.0;
    localparam realtime SETTLE = 7.5;
    localparam realtime RESOLVE = 1.0;
    localparam int      MAX_CYCLES = 10;

    logic       TRIM_CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       EN = 1'b0;
    logic       TRIM_START = 1'b0;
    logic       COMP = 1'b0;
    logic [3:0] CODE_IN = 4'd0;
    logic       CODE_LOAD = 1'b0;
    logic       RF_OK = 1'b1;
    logic [3:0] CODE;
    logic       STROBE;
    logic       TRIM_DONE;
    logic       TRIM_FAULT;

    int      failures = 0;
    int      unknown_outputs = 0;
    int      strobes = 0;
    int      boundary = 7;
    bit      clock_on = 1'b1;
    bit      released = 1'b0;
    realtime code_time = 0.0;
    realtime strobe_time = 0.0;
    logic [15:0] trials = 16'd0;

    efpa_trim_sar dut (
        .TRIM_CLK  (TRIM_CLK),
        .RST_N     (RST_N),
        .EN        (EN),
        .TRIM_START(TRIM_START),
        .COMP      (COMP),
        .CODE_IN   (CODE_IN),
        .CODE_LOAD (CODE_LOAD),
        .RF_OK     (RF_OK),
        .CODE      (CODE),
        .STROBE    (STROBE),
        .TRIM_DONE (TRIM_DONE),
        .TRIM_FAULT(TRIM_FAULT)
    );

    // Run the clock, stopping it low when clock_on falls
    always begin
        #(PERIOD / 2);
        if (clock_on || TRIM_CLK)
            TRIM_CLK = !TRIM_CLK;
    end

    // Model the detector
    // COMP is high when the code is above the boundary. A strobe sooner than
    // SETTLE after a code change is a failure and gives an unknown COMP, and
    // COMP is also unknown while the detector resolves after each strobe.
    always @(CODE)
        code_time = $realtime;

    always @(posedge STROBE) begin
        strobes++;
        strobe_time = $realtime;
        trials = {trials[11:0], CODE};
        COMP = 1'bx;
        if ($realtime - code_time < SETTLE - 0.001)
            fail($sformatf("strobe %0.3f ns after the code changed", $realtime - code_time));
        else
            COMP <= #RESOLVE (int'(CODE) > boundary);
    end

    always @(negedge STROBE) begin
        if (RST_N && ($realtime - strobe_time < PERIOD / 2 - 0.001 || $realtime - strobe_time > PERIOD / 2 + 0.001))
            fail($sformatf("STROBE high for %0.3f ns", $realtime - strobe_time));
    end

    // Count unknown output bits after every clock edge once RST_N has been released
    always @(posedge RST_N)
        released = 1'b1;

    always @(TRIM_CLK) begin
        #1;
        if (released)
            check_known();
    end

    task automatic check_known();
        logic [6:0] outputs;
        outputs = {CODE, STROBE, TRIM_DONE, TRIM_FAULT};
        for (int i = 0; i < 7; i++) begin
            if ($isunknown(outputs[i])) begin
                unknown_outputs++;
                if (unknown_outputs <= 10)
                    $display("  UNKNOWN at %0.1f ns: CODE %b STROBE %b TRIM_DONE %b TRIM_FAULT %b",
                             $realtime, CODE, STROBE, TRIM_DONE, TRIM_FAULT);
            end
        end
    endtask

    task automatic fail(input string message);
        failures++;
        $display("  FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    task automatic expect_state(input string step, input int code, input bit done, input bit fault);
        if (CODE !== 4'(code) || TRIM_DONE !== done || TRIM_FAULT !== fault)
            fail($sformatf("%s: CODE %0d TRIM_DONE %b TRIM_FAULT %b, expected %0d %b %b",
                           step, CODE, TRIM_DONE, TRIM_FAULT, code, done, fault));
    endtask

    function automatic string list(input logic [15:0] codes);
        return $sformatf("%0d %0d %0d %0d", codes[15:12], codes[11:8], codes[7:4], codes[3:0]);
    endfunction

    task automatic tick(input int count);
        repeat (count) @(posedge TRIM_CLK);
        #1;
    endtask

    // Pulse TRIM_START for one cycle, returning 1 ns after the edge that samples it
    task automatic start_search(input int bound);
        boundary = bound;
        TRIM_START = 1'b1;
        tick(1);
        TRIM_START = 1'b0;
    endtask

    task automatic check_boundary(input int bound);
        int cycles;
        int expected;
        int code;
        int trial;
        logic [15:0] wanted;

        // Work out the trials and the result
        code = 0;
        wanted = 16'd0;
        for (int bit_index = 3; bit_index >= 0; bit_index--) begin
            trial = code | (1 << bit_index);
            wanted = {wanted[11:0], 4'(trial)};
            if (trial <= bound)
                code = trial;
        end
        expected = code;

        // Run the search
        strobes = 0;
        trials = 16'd0;
        start_search(bound);
        if (TRIM_DONE !== 1'b0)
            fail($sformatf("boundary %0d: TRIM_DONE did not fall at the start", bound));
        cycles = 0;
        while (TRIM_DONE !== 1'b1 && cycles <= MAX_CYCLES) begin
            tick(1);
            cycles++;
        end

        // Check result, timing and trials
        if (TRIM_DONE !== 1'b1 || cycles > MAX_CYCLES)
            fail($sformatf("boundary %0d: no TRIM_DONE within %0d cycles", bound, MAX_CYCLES));
        expect_state($sformatf("boundary %0d", bound), expected, 1'b1, expected == 0 || expected == 15);
        if (trials !== wanted)
            fail($sformatf("boundary %0d: trials %s, expected %s", bound, list(trials), list(wanted)));

        // Check that the result holds
        tick(4);
        expect_state($sformatf("boundary %0d, 4 cycles later", bound), expected, 1'b1, expected == 0 || expected == 15);
        if (strobes != 4)
            fail($sformatf("boundary %0d: %0d strobes", bound, strobes));
        $display("boundary %0d: code %0d, fault %b, TRIM_DONE after %0d cycles, trials %s",
                 bound, CODE, TRIM_FAULT, cycles, list(trials));
    endtask

    initial begin
        $display("efpa_trim_sar bench, TRIM_CLK period %0.1f ns", PERIOD);

        // Reset with the clock running
        tick(3);
        RST_N = 1'b1;
        tick(1);
        expect_state("after reset", 8, 1'b0, 1'b0);
        if (STROBE !== 1'b0)
            fail("STROBE high after reset");
        EN = 1'b1;
        tick(2);
        $display("reset: CODE %0d, TRIM_DONE %b, TRIM_FAULT %b", CODE, TRIM_DONE, TRIM_FAULT);

        // Search every boundary, and one below code 0
        for (int bound = -1; bound <= 15; bound++)
            check_boundary(bound);

        // Ignore TRIM_START while EN is low
        check_boundary(5);
        EN = 1'b0;
        strobes = 0;
        start_search(12);
        tick(MAX_CYCLES + 2);
        TRIM_START = 1'b1;
        tick(2);
        EN = 1'b1;
        tick(MAX_CYCLES + 2);
        TRIM_START = 1'b0;
        tick(1);
        if (strobes != 0)
            fail($sformatf("EN low: %0d strobes", strobes));
        expect_state("EN low", 5, 1'b1, 1'b0);
        $display("EN low: TRIM_START ignored, CODE %0d, %0d strobes", CODE, strobes);

        // Refuse a search without the RF clock, so that it cannot end as a code-0 fault
        strobes = 0;
        RF_OK = 1'b0;
        tick(3);
        start_search(12);
        tick(MAX_CYCLES + 2);
        if (strobes != 0)
            fail($sformatf("no RF clock: %0d strobes", strobes));
        expect_state("search without the RF clock", 5, 1'b0, 1'b1);
        $display("no RF clock: search refused, CODE %0d, TRIM_DONE %b, TRIM_FAULT %b", CODE, TRIM_DONE, TRIM_FAULT);

        // Stop a running search when the RF clock is lost
        RF_OK = 1'b1;
        tick(3);
        start_search(12);
        tick(3);
        RF_OK = 1'b0;
        tick(3);
        strobes = 0;
        tick(MAX_CYCLES + 2);
        if (strobes != 0)
            fail($sformatf("RF clock lost: %0d strobes after the stop", strobes));
        if (TRIM_DONE !== 1'b0 || TRIM_FAULT !== 1'b1)
            fail($sformatf("RF clock lost: TRIM_DONE %b TRIM_FAULT %b, expected 0 1", TRIM_DONE, TRIM_FAULT));
        $display("RF clock lost: search stopped, TRIM_DONE %b, TRIM_FAULT %b", TRIM_DONE, TRIM_FAULT);
        RF_OK = 1'b1;
        tick(3);
        check_boundary(5);

        // Load each code, then release
        for (int value = 0; value < 16; value++) begin
            CODE_IN = 4'(value);
            CODE_LOAD = 1'b1;
            tick(1);
            if (CODE !== 4'(value))
                fail($sformatf("load %0d: CODE %0d", value, CODE));
            CODE_LOAD = 1'b0;
            CODE_IN = ~4'(value);
            tick(3);
            expect_state($sformatf("load %0d released", value), value, 1'b1, 1'b0);
        end
        $display("load and release: every code kept");

        // Block a search with CODE_LOAD high
        strobes = 0;
        CODE_IN = 4'd3;
        CODE_LOAD = 1'b1;
        start_search(12);
        tick(MAX_CYCLES + 2);
        CODE_LOAD = 1'b0;
        CODE_IN = 4'd9;
        tick(2);
        if (strobes != 0)
            fail($sformatf("search under CODE_LOAD: %0d strobes", strobes));
        expect_state("search under CODE_LOAD", 3, 1'b1, 1'b0);
        $display("CODE_LOAD blocks a search: CODE %0d, %0d strobes", CODE, strobes);

        // Stop a running search with CODE_LOAD
        start_search(12);
        tick(3);
        CODE_IN = 4'd6;
        CODE_LOAD = 1'b1;
        tick(1);
        strobes = 0;
        CODE_LOAD = 1'b0;
        CODE_IN = 4'd1;
        tick(MAX_CYCLES + 2);
        if (strobes != 0)
            fail($sformatf("search after CODE_LOAD: %0d strobes", strobes));
        expect_state("search stopped by CODE_LOAD", 6, 1'b0, 1'b0);
        $display("CODE_LOAD stops a search: CODE %0d, TRIM_DONE %b", CODE, TRIM_DONE);
        check_boundary(9);

        // Power up as in the field, releasing CODE_LOAD with the clock stopped
        for (int stored = 0; stored < 16; stored++) begin
            clock_on = 1'b0;
            #(2 * PERIOD);
            RST_N = 1'b0;
            #20;
            expect_state("field reset", 8, 1'b0, 1'b0);
            RST_N = 1'b1;
            #20;
            CODE_IN = 4'(stored);
            CODE_LOAD = 1'b1;
            #5;
            clock_on = 1'b1;
            tick(2);
            clock_on = 1'b0;
            #(2 * PERIOD);
            CODE_LOAD = 1'b0;
            CODE_IN = ~4'(stored);
            #100;
            check_known();
            expect_state($sformatf("field load %0d, clock stopped", stored), stored, 1'b0, 1'b0);
            clock_on = 1'b1;
            tick(4);
            expect_state($sformatf("field load %0d, clock restarted", stored), stored, 1'b0, 1'b0);
        end
        $display("field power-up: every stored code kept with the clock stopped");

        // Reset in the middle of a search, while STROBE is high
        strobes = 0;
        start_search(12);
        tick(3);
        #(PERIOD / 2);
        if (STROBE !== 1'b1)
            fail("STROBE not high before the mid-search reset");
        RST_N = 1'b0;
        #0.2;
        expect_state("reset during a search", 8, 1'b0, 1'b0);
        if (STROBE !== 1'b0)
            fail("STROBE high during reset");
        tick(2);
        RST_N = 1'b1;
        strobes = 0;
        tick(MAX_CYCLES + 2);
        if (strobes != 0)
            fail($sformatf("after the mid-search reset: %0d strobes", strobes));
        expect_state("after the mid-search reset", 8, 1'b0, 1'b0);
        $display("reset during a search: CODE %0d, TRIM_DONE %b, no strobe after release", CODE, TRIM_DONE);
        check_boundary(12);

        // Report the figures
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("efpa_trim_sar bench complete");
        $finish;
    end

    // Stop a hung bench by simulated time
    initial begin
        #100us;
        $display("efpa_trim_sar bench hung at %0.1f ns", $realtime);
        $fatal(1);
    end

endmodule
