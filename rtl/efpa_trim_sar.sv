// Trim code search

`timescale 1ns/1ps

module efpa_trim_sar (
    input  logic       TRIM_CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       TRIM_START,
    input  logic       COMP,
    input  logic [3:0] CODE_IN,
    input  logic       CODE_LOAD,
    input  logic       RF_OK,
    output logic [3:0] CODE,
    output logic       STROBE,
    output logic       TRIM_DONE,
    output logic       TRIM_FAULT
);

    logic [3:0] trial_bit;
    logic       settled;
    logic       strobe_armed;
    logic       start_seen;
    logic       start;
    logic [3:0] decided;
    logic [1:0] rf_sync;
    logic       rf_ok;

    // Start on a rising TRIM_START only, so that a start held high cannot
    // rerun the search and overwrite a finished code.
    assign start   = TRIM_START && !start_seen && EN && !CODE_LOAD;
    assign decided = COMP ? (CODE & ~trial_bit) : CODE;

    // Retime the driver's clock-present level, which has no relation to TRIM_CLK
    always_ff @(posedge TRIM_CLK or negedge RST_N) begin
        if (!RST_N)
            rf_sync <= 2'b00;
        else
            rf_sync <= {rf_sync[0], RF_OK};
    end
    assign rf_ok = rf_sync[1];

    // Step the search, two cycles a bit
    always_ff @(posedge TRIM_CLK or negedge RST_N) begin
        if (!RST_N) begin
            CODE       <= 4'd8;
            trial_bit  <= 4'b0000;
            settled    <= 1'b0;
            start_seen <= 1'b0;
            TRIM_DONE  <= 1'b0;
            TRIM_FAULT <= 1'b0;
        end else begin
            start_seen <= TRIM_START;

            // CODE_IN is taken only on a clock edge while CODE_LOAD is high and
            // is kept after CODE_LOAD falls. A field write of a stored code must
            // therefore give at least one TRIM_CLK rising edge with CODE_LOAD high.
            if (CODE_LOAD) begin
                CODE      <= CODE_IN;
                trial_bit <= 4'b0000;
                settled   <= 1'b0;
            end else if ((trial_bit != 4'b0000 || start) && !rf_ok) begin
                // Without the RF clock the detector reads the DC tap, so a search
                // is refused or stopped, with TRIM_FAULT high and TRIM_DONE low.
                trial_bit  <= 4'b0000;
                settled    <= 1'b0;
                TRIM_DONE  <= 1'b0;
                TRIM_FAULT <= 1'b1;
            end else if (trial_bit != 4'b0000) begin
                settled <= !settled;
                if (settled) begin
                    CODE      <= decided | (trial_bit >> 1);
                    trial_bit <= trial_bit >> 1;
                    if (trial_bit[0]) begin
                        TRIM_DONE  <= 1'b1;
                        TRIM_FAULT <= (decided == 4'd0) || (decided == 4'd15);
                    end
                end
            end else if (start) begin
                CODE       <= 4'd8;
                trial_bit  <= 4'b1000;
                settled    <= 1'b0;
                TRIM_DONE  <= 1'b0;
                TRIM_FAULT <= 1'b0;
            end
        end
    end

    // Retime the strobe to the falling edge
    always_ff @(negedge TRIM_CLK or negedge RST_N) begin
        if (!RST_N)
            strobe_armed <= 1'b0;
        else
            strobe_armed <= settled;
    end

    // STROBE rises on the falling edge in the middle of the second cycle and
    // falls with settled on the next rising edge. Each AND input moves only
    // while the other is steady, so the output cannot glitch.
    assign STROBE = settled && strobe_armed;

endmodule
