// Reset test for lsar_ctrl: every output known after PD, from unknown flops.
`timescale 1ns / 1ps
module lsar_ctrl_reset_tb;

    localparam real PERIOD  = 1000.0 / 2.4;  // ns, 2.4 MHz
    localparam int  WIDTH   = 21;            // output bits of one instance
    localparam int  COPIES  = 3;

    // One copy each with CLK running, CLK stopped low and CLK stopped high
    // while PD is applied.
    logic                      pd = 1'b0;
    logic                      start = 1'b0;
    logic                      cmp = 1'b0;
    logic                      clock = 1'b0;
    logic                      stopped = 1'b1;
    logic [COPIES-1:0]         clk;
    wire  [COPIES*WIDTH-1:0]   outputs;

    always #(PERIOD / 2) clock = ~clock;

    assign clk[0] = clock;
    assign clk[1] = stopped ? 1'b0 : clock;
    assign clk[2] = stopped ? 1'b1 : clock;

    for (genvar i = 0; i < COPIES; i++) begin : copy
        lsar_ctrl dut (
            .clk       (clk[i]),
            .pd        (pd),
            .start     (start),
            .cmp       (cmp),
            .sample    (outputs[i*WIDTH]),
            .cmp_en    (outputs[i*WIDTH+1]),
            .vcm_split (outputs[i*WIDTH+2]),
            .pd_a      (outputs[i*WIDTH+3]),
            .ready     (outputs[i*WIDTH+4]),
            .dac       (outputs[i*WIDTH+5 +: 8]),
            .data      (outputs[i*WIDTH+13 +: 8])
        );
    end

    // CHECKING
    int unknowns = 0;
    int checks = 0;

    // The word is copied first, because Icarus takes a bit of a net picked
    // by a variable index as unknown.
    function automatic logic [WIDTH-1:0] word(int i);
        return outputs[i*WIDTH +: WIDTH];
    endfunction

    function automatic int unknown_bits(int i);
        logic [WIDTH-1:0] bits;
        int count = 0;
        bits = word(i);
        for (int b = 0; b < WIDTH; b++)
            if ($isunknown(bits[b])) count++;
        return count;
    endfunction

    function automatic string bit_name(int b);
        string name;
        case (b)
            0:       name = "sample";
            1:       name = "cmp_en";
            2:       name = "vcm_split";
            3:       name = "pd_a";
            4:       name = "ready";
            default: begin
                if (b < 13) name = $sformatf("dac[%0d]", b - 5);
                else        name = $sformatf("data[%0d]", b - 13);
            end
        endcase
        return name;
    endfunction

    function automatic string copy_name(int i);
        case (i)
            0:       return "CLK running";
            1:       return "CLK stopped low";
            default: return "CLK stopped high";
        endcase
    endfunction

    task automatic check(string when);
        for (int i = 0; i < COPIES; i++) begin
            logic [WIDTH-1:0] bits;
            bits = word(i);
            checks++;
            for (int b = 0; b < WIDTH; b++)
                if ($isunknown(bits[b])) begin
                    unknowns++;
                    $display("UNKNOWN %t %s, %s: %s is %b", $realtime, copy_name(i), when,
                             bit_name(b), bits[b]);
                end
        end
    endtask

    task automatic next_edge();
        @(posedge clock);
        #1;
    endtask

    initial begin
        int unknown_before;
        $timeformat(-9, 3, " ns", 12);

        // Let the running copy see two edges first, which clears its PD
        // synchroniser but leaves the sequence unknown.
        repeat (2) next_edge();
        unknown_before = 0;
        for (int i = 0; i < COPIES; i++) unknown_before += unknown_bits(i);
        $display("# unknown output bits before PD: %0d", unknown_before);

        // PD APPLIED
        #(0.3 * PERIOD);
        pd = 1'b1;
        #1;
        check("at PD");
        for (int e = 1; e <= 3; e++) begin
            next_edge();
            check($sformatf("PD held, edge %0d", e));
        end

        // PD RELEASED, CLOCKS STILL STOPPED
        #(0.4 * PERIOD);
        pd = 1'b0;
        #1;
        check("at PD release");
        for (int e = 1; e <= 4; e++) begin
            next_edge();
            check($sformatf("PD released, edge %0d", e));
        end

        // STOPPED CLOCKS STARTED, START STILL LOW
        #(0.4 * PERIOD);
        stopped = 1'b0;
        for (int e = 1; e <= 4; e++) begin
            next_edge();
            check($sformatf("clocks started, edge %0d", e));
        end

        $display("CHECKS %0d", checks);
        $display("UNKNOWNS %0d", unknowns);
        $finish;
    end

endmodule
