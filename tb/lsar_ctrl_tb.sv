// Self-checking testbench for lsar_ctrl around a behavioural comparator.
`timescale 1ns / 1ps
module lsar_ctrl_tb;

    localparam real PERIOD        = 1000.0 / 2.4;  // ns, 2.4 MHz
    localparam real SETTLE        = 1.0;           // ns after a rising edge
    localparam int  CYCLES        = 12;
    localparam int  START_EDGES   = 3;             // START rise to cycle 0, two-flop synchroniser
    localparam int  RELEASE_EDGES = 2;             // PD fall to pd_a low
    localparam int  MAX_EDGES     = 20000;
    localparam logic [7:0] PARK   = 8'd128;

    logic       clk = 1'b0;
    logic       pd = 1'b0;
    logic       start = 1'b0;
    logic       cmp = 1'b0;
    logic       sample, cmp_en, vcm_split, pd_a, ready;
    logic [7:0] dac, data;

    lsar_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // COMPARATOR
    // The input is level + 0.5 LSB, held when SAMPLE falls. cmp = 1 says the
    // trial code is above the input.
    logic [7:0] level = 8'd0;
    logic [7:0] held = 8'd0;

    always @(negedge sample) held = level;

    always @(negedge clk)
        if (cmp_en) cmp <= dac > held;

    // STATES
    typedef struct packed {
        logic       sample;
        logic       cmp_en;
        logic       vcm_split;
        logic       pd_a;
        logic       ready;
        logic [7:0] dac;
        logic [7:0] data;
    } state_t;

    function automatic state_t observed();
        return {sample, cmp_en, vcm_split, pd_a, ready, dac, data};
    endfunction

    function automatic state_t idle_state(logic [7:0] result);
        return {1'b0, 1'b0, 1'b1, 1'b0, 1'b0, PARK, result};
    endfunction

    function automatic state_t park_state();
        return {1'b0, 1'b0, 1'b1, 1'b1, 1'b0, PARK, 8'd0};
    endfunction

    // Cycle c of a conversion of value. In cycles 4 to 10 the bits above the
    // trial bit are the decided ones.
    function automatic state_t conversion_state(int c, logic [7:0] value, logic [7:0] previous);
        state_t s;
        s.sample    = c <= 2;
        s.cmp_en    = c >= 3 && c <= 10;
        s.vcm_split = c == 11;
        s.pd_a      = 1'b0;
        s.ready     = c == 11;
        s.data      = c == 11 ? value : previous;
        if (c >= 4 && c <= 10)
            s.dac = (value & (8'hff << (11 - c))) | (8'd1 << (10 - c));
        else if (c == 11)
            s.dac = value | PARK;
        else
            s.dac = PARK;
        return s;
    endfunction

    // The second step of the park, after the falling edge in cycle 11.
    function automatic state_t parked(state_t s);
        s.dac = PARK;
        return s;
    endfunction

    function automatic string describe(state_t s);
        return $sformatf("sample %b cmp_en %b vcm_split %b pd_a %b ready %b dac %0d data %0d",
                         s.sample, s.cmp_en, s.vcm_split, s.pd_a, s.ready, s.dac, s.data);
    endfunction

    // CHECKING
    int    failures = 0;
    int    checks = 0;
    string scenario = "power-up";

    task automatic fail(string message);
        failures++;
        $display("FAIL %t %s: %s", $realtime, scenario, message);
    endtask

    task automatic expect_state(state_t want, string where);
        state_t got;
        got = observed();
        checks++;
        if (got !== want)
            fail($sformatf("%s: got %s, expected %s", where, describe(got), describe(want)));
    endtask

    task automatic next_edge();
        @(posedge clk);
        #(SETTLE);
    endtask

    // Checks cycle 11 once more after its falling edge, where bits 6 to 0 of
    // the code return to 0.
    task automatic expect_park(state_t want, string where);
        @(negedge clk);
        #(SETTLE);
        expect_state(parked(want), {where, ", after the falling edge"});
    endtask

    // Every output moves only at a rising CLK edge or when PD rises. The one
    // exception is the second step of the park: at a falling edge bits 6 to 0
    // of the code may fall while bit 7 is set and nothing else moves.
    realtime clock_edge_time = -1.0;
    realtime clock_fall_time = -1.0;
    realtime pd_edge_time = -1.0;
    logic    watching = 1'b0;
    state_t  seen;

    always @(posedge clk) clock_edge_time = $realtime;
    always @(negedge clk) clock_fall_time = $realtime;
    always @(posedge pd) pd_edge_time = $realtime;

    always @(sample or cmp_en or vcm_split or pd_a or ready or dac or data) begin
        if (watching && $realtime != clock_edge_time && $realtime != pd_edge_time)
            if ($realtime != clock_fall_time || !seen.dac[7] || observed() !== parked(seen))
                fail($sformatf("outputs changed between clock edges to %s", describe(observed())));
        seen = observed();
    end

    int edges = 0;

    always @(posedge clk) begin
        edges++;
        if (edges > MAX_EDGES)
            $fatal(1, "testbench ran past %0d clock edges", MAX_EDGES);
    end

    // SCENARIOS
    logic [7:0] result = 8'd0;  // last converted code

    // START held for width rising edges, raised late in the cycle when late
    // is set, then gap idle cycles after READY.
    task automatic single_conversion(logic [7:0] value, int width, int gap, bit late);
        level = value;
        if (late) #(0.6 * PERIOD);
        start = 1'b1;
        for (int e = 1; e <= START_EDGES + CYCLES - 1 + gap; e++) begin
            int c;
            next_edge();
            if (e == width) start = 1'b0;
            c = e - START_EDGES;
            if (c < 0)
                expect_state(idle_state(result), $sformatf("code %0d before cycle 0", value));
            else if (c < CYCLES)
                expect_state(conversion_state(c, value, result), $sformatf("code %0d cycle %0d", value, c));
            else
                expect_state(idle_state(value), $sformatf("code %0d idle after READY", value));
            if (c == CYCLES - 1)
                expect_park(conversion_state(c, value, result), $sformatf("code %0d cycle %0d", value, c));
        end
        result = value;
    endtask

    // START held over count conversions. Each level is applied in cycle 0 of
    // its conversion and START falls in cycle 0 of the last.
    task automatic held_conversions(int count, int step, int offset);
        logic [7:0] value;
        logic [7:0] previous;
        value = 8'(offset);
        previous = result;
        level = value;
        start = 1'b1;
        for (int e = 1; e <= START_EDGES + CYCLES * count + 3; e++) begin
            int n, c;
            next_edge();
            n = (e - START_EDGES) / CYCLES;
            c = (e - START_EDGES) % CYCLES;
            if (e < START_EDGES) begin
                expect_state(idle_state(previous), "before the first cycle 0");
            end else if (n < count) begin
                if (c == 0) begin
                    value = 8'((n * step + offset) % 256);
                    level = value;
                    if (n == count - 1) start = 1'b0;
                end
                expect_state(conversion_state(c, value, previous),
                             $sformatf("conversion %0d, code %0d, cycle %0d", n, value, c));
                if (c == CYCLES - 1) begin
                    expect_park(conversion_state(c, value, previous),
                                $sformatf("conversion %0d, code %0d, cycle %0d", n, value, c));
                    previous = value;
                end
            end else begin
                expect_state(idle_state(previous), "idle after the last READY");
            end
        end
        result = previous;
    endtask

    task automatic idle(int count);
        for (int e = 1; e <= count; e++) begin
            next_edge();
            expect_state(idle_state(result), $sformatf("idle cycle %0d", e));
        end
    endtask

    // PD raised in cycle p of a conversion, in the high half of the clock or
    // in the low half when late is set. With keep_start, START stays high
    // through power-down and its release starts the next conversion.
    task automatic powerdown_in_cycle(int p, logic [7:0] value, logic [7:0] next_value,
                                      int hold, bit late, bit keep_start);
        level = value;
        start = 1'b1;
        for (int e = 1; e <= START_EDGES + p; e++) begin
            int c;
            next_edge();
            if (e == 1 && !keep_start) start = 1'b0;
            c = e - START_EDGES;
            if (c < 0)
                expect_state(idle_state(result), $sformatf("code %0d before cycle 0", value));
            else
                expect_state(conversion_state(c, value, result), $sformatf("code %0d cycle %0d", value, c));
        end

        if (late) #(0.75 * PERIOD - SETTLE);
        else      #(0.25 * PERIOD - SETTLE);
        pd = 1'b1;
        #(SETTLE);
        expect_state(park_state(), $sformatf("PD raised in cycle %0d", p));
        result = 8'd0;
        level = next_value;

        for (int e = 1; e <= hold; e++) begin
            next_edge();
            expect_state(park_state(), $sformatf("PD held, edge %0d", e));
        end

        #(0.4 * PERIOD);
        pd = 1'b0;
        for (int e = 1; e <= RELEASE_EDGES + 2; e++) begin
            next_edge();
            if (e < RELEASE_EDGES)
                expect_state(park_state(), $sformatf("PD released, edge %0d", e));
            else
                expect_state(idle_state(8'd0), $sformatf("PD released, edge %0d", e));
        end

        if (keep_start) begin
            // START held through the release acts as a fresh rise at pd_a low.
            for (int e = RELEASE_EDGES + 3; e <= RELEASE_EDGES + START_EDGES + CYCLES - 1 + 2; e++) begin
                int c;
                next_edge();
                if (e == RELEASE_EDGES + START_EDGES) start = 1'b0;
                c = e - RELEASE_EDGES - START_EDGES;
                if (c < 0)
                    expect_state(idle_state(8'd0), "START held through PD, before cycle 0");
                else if (c < CYCLES) begin
                    expect_state(conversion_state(c, next_value, 8'd0),
                                 $sformatf("START held through PD, code %0d cycle %0d", next_value, c));
                    if (c == CYCLES - 1)
                        expect_park(conversion_state(c, next_value, 8'd0),
                                    $sformatf("START held through PD, code %0d cycle %0d", next_value, c));
                end else
                    expect_state(idle_state(next_value), "START held through PD, idle after READY");
            end
            result = next_value;
        end else begin
            single_conversion(next_value, 1, 2, 1'b0);
        end
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 12);

        // POWER-UP
        #(0.3 * PERIOD);
        pd = 1'b1;
        #(SETTLE);
        watching = 1'b1;
        expect_state(park_state(), "PD raised");
        repeat (3) begin
            next_edge();
            expect_state(park_state(), "PD held");
        end
        #(0.4 * PERIOD);
        pd = 1'b0;
        for (int e = 1; e <= RELEASE_EDGES; e++) begin
            next_edge();
            expect_state(e < RELEASE_EDGES ? park_state() : idle_state(8'd0),
                         $sformatf("PD released, edge %0d", e));
        end

        // IDLE AFTER RESET (S2)
        scenario = "idle after reset";
        idle(10);

        // EVERY CODE, SINGLE START PULSES
        // Codes in a scrambled order so each result differs from the last.
        scenario = "single START pulses";
        for (int i = 0; i < 256; i++)
            single_conversion(8'((i * 167 + 89) % 256), 1 + i % 3, 1 + i % 4, i % 2 == 1);

        // IDLE AFTER CONVERSIONS (S2)
        scenario = "idle after conversions";
        idle(40);

        // EVERY CODE, START HELD
        scenario = "START held";
        held_conversions(256, 173, 5);
        idle(5);
        held_conversions(3, 255, 0);
        idle(5);

        // PD IN EVERY CYCLE OF A CONVERSION
        scenario = "PD in a conversion";
        for (int p = 0; p < CYCLES; p++)
            powerdown_in_cycle(p, 8'((p * 37 + 200) % 256), 8'((p * 91 + 3) % 256),
                               1 + p % 3, p % 2 == 1, p % 3 == 0);

        scenario = "idle after power-down";
        idle(12);

        watching = 1'b0;
        $display("CHECKS %0d", checks);
        $display("FAILURES %0d", failures);
        $finish;
    end

endmodule
