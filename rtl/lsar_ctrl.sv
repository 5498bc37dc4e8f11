// Successive-approximation control for lentil-sar, with power-down and wake.
`default_nettype none
module lsar_ctrl (
    input  logic       clk,
    input  logic       pd,         // asynchronous, active high
    input  logic       start,      // asynchronous, level
    input  logic       cmp,        // 1: TOP above REFN, trial code too high
    output logic       sample,     // tracking, cycles 0 to 2
    output logic       cmp_en,     // decisions, cycles 3 to 10
    output logic       vcm_split,  // cycle 11, idle and power-down
    output logic       pd_a,       // power-down to the analog blocks
    output logic [7:0] dac,        // test code, 128 when parked
    output logic [7:0] data,
    output logic       ready
);

    localparam logic [7:0] PARK = 8'd128;

    // POWER-DOWN SYNCHRONISER
    // Asserted with PD at once, released two rising edges after PD falls.
    logic [1:0] pd_sync;
    always_ff @(posedge clk or posedge pd)
        if (pd) pd_sync <= 2'b11;
        else    pd_sync <= {pd_sync[0], 1'b0};

    logic rst;
    assign rst  = pd_sync[1];
    assign pd_a = rst;

    // START SYNCHRONISER
    logic [1:0] start_sync;
    always_ff @(posedge clk or posedge rst)
        if (rst) start_sync <= 2'b00;
        else     start_sync <= {start_sync[0], start};

    // SEQUENCE
    logic       busy;
    logic [3:0] cycle;
    logic       go;
    logic       last;
    logic [2:0] bit_index;

    assign last      = busy && cycle == 4'd11;
    assign go        = start_sync[1] && (!busy || last);
    assign bit_index = 3'(4'd10 - cycle);

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            busy  <= 1'b0;
            cycle <= 4'd0;
        end else if (go) begin
            busy  <= 1'b1;
            cycle <= 4'd0;
        end else if (last) begin
            busy  <= 1'b0;
            cycle <= 4'd0;
        end else if (busy) begin
            cycle <= cycle + 4'd1;
        end

    // SEARCH
    // The comparator fires in the low half of cycles 3 to 10, and its bit is
    // taken at the edge that ends the cycle.
    logic       deciding;
    logic [7:0] result;
    logic [7:0] code;
    logic       park_low;

    assign deciding = busy && cycle >= 4'd3 && cycle <= 4'd10;

    always_comb begin
        result = dac;
        if (cmp) result[bit_index] = 1'b0;
    end

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            code  <= PARK;
            data  <= 8'd0;
            ready <= 1'b0;
        end else begin
            ready <= 1'b0;
            if (deciding && cycle == 4'd10) begin
                code  <= result | PARK;
                data  <= result;
                ready <= 1'b1;
            end else if (deciding) begin
                code <= result | (8'd1 << (bit_index - 3'd1));
            end else if (last) begin
                code <= PARK;
            end
        end

    // PARK
    // The code returns to 128 in two steps. Bit 7 rises at the edge that ends
    // the search and bits 6 to 0 fall at the next falling edge, so no plate
    // is left between its drivers while the others pull TOP the other way.
    always_ff @(negedge clk or posedge rst)
        if (rst) park_low <= 1'b0;
        else     park_low <= last;

    assign dac = park_low ? PARK : code;

    // ANALOG CONTROLS
    // Registered so that no decoding glitch reaches the phase generator.
    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            sample    <= 1'b0;
            cmp_en    <= 1'b0;
            vcm_split <= 1'b1;
        end else begin
            sample    <= go || (busy && cycle <= 4'd1);
            cmp_en    <= busy && cycle >= 4'd2 && cycle <= 4'd9;
            vcm_split <= busy && cycle == 4'd10 || !busy && !go || last && !go;
        end

endmodule

`default_nettype wire
