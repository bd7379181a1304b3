// Cavot trim search

`timescale 1ns/1ps

module cavot_trim (
    input  logic       CLK_REF,
    input  logic       RST_N,
    input  logic       START,
    input  logic       VCO_CLK,
    output logic [3:0] TRIM,
    output logic       DONE,
    output logic       VALID
);

    localparam logic [3:0] PHASE_WINDOW_LAST = 4'd7;
    localparam logic [3:0] PHASE_SAMPLE      = 4'd10;
    localparam logic [3:0] PHASE_LAST        = 4'd11;

    localparam logic [6:0] COUNT_FULL = 7'd127;
    localparam logic [6:0] FAST_ABOVE = 7'd33;
    localparam logic [6:0] LOST_BELOW = 7'd12;
    localparam logic [6:0] VALID_LOW  = 7'd29;
    localparam logic [6:0] VALID_HIGH = 7'd35;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [2:0] start_sync;
    logic       start_edge;

    logic       busy;
    logic [3:0] phase;
    logic [3:0] probe;
    logic       window;
    logic       count_clear;
    logic [6:0] count_sample;
    logic       too_fast;
    logic       in_range;

    logic [1:0] divider;
    logic       vco_div4;
    logic [1:0] window_sync;
    logic       count_reset_n;
    logic [6:0] count;

    // synchronise reset release
    always_ff @(posedge CLK_REF or negedge RST_N)
        if (!RST_N)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // detect START rising edge
    // The synchroniser resets to ones, so a START held high through reset starts nothing.
    always_ff @(posedge CLK_REF or negedge reset_n)
        if (!reset_n)
            start_sync <= 3'b111;
        else
            start_sync <= {start_sync[1:0], START};

    assign start_edge = start_sync[1] & ~start_sync[2];

    // judge the sampled count
    assign too_fast = (count_sample > FAST_ABOVE) || (count_sample < LOST_BELOW);
    assign in_range = (count_sample >= VALID_LOW) && (count_sample <= VALID_HIGH);

    // search sequence
    // Each step takes twelve CLK_REF periods: phase 0 settles the loads with the
    // counter held clear, phases 1 to 8 hold the window open, and the count is
    // sampled entering phase 11, two periods after the window closes.
    always_ff @(posedge CLK_REF or negedge reset_n)
        if (!reset_n) begin
            busy         <= 1'b0;
            phase        <= 4'd0;
            probe        <= 4'b0000;
            window       <= 1'b0;
            count_clear  <= 1'b0;
            count_sample <= 7'd0;
            TRIM         <= 4'b0000;
            DONE         <= 1'b0;
            VALID        <= 1'b0;
        end else if (!busy) begin
            window      <= 1'b0;
            count_clear <= 1'b0;
            if (start_edge) begin
                busy        <= 1'b1;
                phase       <= 4'd0;
                probe       <= 4'b1000;
                count_clear <= 1'b1;
                TRIM        <= 4'b1000;
                DONE        <= 1'b0;
                VALID       <= 1'b0;
            end
        end else begin
            window      <= (phase <= PHASE_WINDOW_LAST);
            count_clear <= 1'b0;

            if (phase == PHASE_SAMPLE)
                count_sample <= count;

            if (phase != PHASE_LAST) begin
                phase <= phase + 4'd1;
            end else begin
                phase <= 4'd0;
                if (probe != 4'b0000) begin
                    TRIM        <= (too_fast ? (TRIM & ~probe) : TRIM) | (probe >> 1);
                    probe       <= probe >> 1;
                    count_clear <= 1'b1;
                end else begin
                    busy  <= 1'b0;
                    DONE  <= 1'b1;
                    VALID <= in_range;
                end
            end
        end

    // divide by 4
    // A Johnson count puts at most one inverter between the two flops, as the
    // 1.4 ns period of the slow corners needs.
    // reset_n is released without a VCO synchroniser. A divider flop that goes
    // metastable then only moves the divider's phase, which no count depends on,
    // and the window synchroniser holds zero at its D.
    always_ff @(posedge VCO_CLK or negedge reset_n)
        if (!reset_n)
            divider <= 2'b00;
        else
            divider <= {divider[0], ~divider[1]};

    assign vco_div4 = divider[1];

    // synchronise window into VCO/4 domain
    always_ff @(posedge vco_div4 or negedge reset_n)
        if (!reset_n)
            window_sync <= 2'b00;
        else
            window_sync <= {window_sync[0], window};

    // count VCO/4 edges
    // The clear is asynchronous because a stopped ring gives the counter no clock
    // edge. It is released at the edge that opens the window, two VCO/4 edges
    // before the synchronised window can reach the counter. After DONE the
    // window stays low, so the count holds while VCO/4 runs on.
    assign count_reset_n = reset_n & ~count_clear;

    always_ff @(posedge vco_div4 or negedge count_reset_n)
        if (!count_reset_n)
            count <= 7'd0;
        else if (window_sync[1] && (count != COUNT_FULL))
            count <= count + 7'd1;

endmodule
