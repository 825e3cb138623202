// Band search
`timescale 1ns/1ps

module band_search (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       active,
    input  logic       band_forced,
    input  logic       step_on_entry,
    input  logic       step_up_on_entry,
    input  logic       load,
    input  logic [4:0] load_band,
    input  logic       nudge,
    input  logic       nudge_up,
    input  logic       cmp_hi,
    input  logic       cmp_lo,
    input  logic       settled,
    input  logic       locked,

    output logic [4:0] band,
    output logic       hold,
    output logic       done,
    output logic       fail,
    output logic       budget_spent
);

    localparam logic [4:0] LAST_BAND  = 5'd16;
    localparam int SETTLE_LIMIT       = 1024;
    localparam int HOLD_MIN_CYCLES    = 8;
    localparam int HOLD_MAX_CYCLES    = 16;
    localparam int LOW_READS          = 2;
    localparam int STEP_BUDGET        = 32;

    localparam logic [1:0] SETTLING    = 2'd0;
    localparam logic [1:0] HOLDING  = 2'd1;
    localparam logic [1:0] FINISHED = 2'd2;

    logic       active_last;
    logic       entry;
    logic [1:0] phase;
    logic [9:0] settle_cycles;
    logic [4:0] hold_cycles;
    logic [1:0] low_run;
    logic [1:0] low_run_next;
    logic [5:0] steps;
    logic [15:0] locked_cycles;
    logic       step_request;
    logic       step_up;
    logic       step_blocked;
    logic       release_force;

    assign entry = active && !active_last;

    // Pick the step of this cycle
    always_comb begin
        step_request = 1'b0;
        step_up      = cmp_hi;
        if (entry) begin
            step_request = step_on_entry;
            step_up      = step_up_on_entry;
        end else if (phase == SETTLING && !band_forced) begin
            step_request = cmp_hi || cmp_lo;
        end
    end

    // Count every band step from PRESET against one budget, the trim's included
    assign budget_spent = steps == 6'(STEP_BUDGET);

    assign step_blocked = (step_up && band == LAST_BAND) || (!step_up && band == 5'd0)
                          || budget_spent || (!entry && cmp_hi && cmp_lo);

    // Release the force once both comparators read low
    assign low_run_next  = (cmp_hi || cmp_lo) ? 2'd0 :
                           (low_run == 2'(LOW_READS)) ? low_run : low_run + 2'd1;
    assign release_force = hold_cycles >= 5'(HOLD_MIN_CYCLES - 1) && low_run_next == 2'(LOW_READS);

    assign hold = active && (phase == HOLDING || (entry && step_on_entry));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active_last   <= 1'b0;
            phase         <= SETTLING;
            band          <= 5'd8;
            settle_cycles <= '0;
            hold_cycles   <= '0;
            low_run       <= '0;
            steps         <= '0;
            locked_cycles <= '0;
            done          <= 1'b0;
            fail          <= 1'b0;
        end else begin
            active_last <= active;

            // Renew the budget once lock has held for 2^16 cycles, so that slow drift cannot spend it
            locked_cycles <= locked ? locked_cycles + 16'd1 : '0;
            if (locked_cycles == '1)
                steps <= '0;

            if (!active) begin
                phase         <= SETTLING;
                settle_cycles <= '0;
                done          <= 1'b0;
                fail          <= 1'b0;
                if (load) begin
                    band  <= load_band;
                    steps <= '0;
                end else if (nudge && !budget_spent && nudge_up && band != LAST_BAND) begin
                    band  <= band + 5'd1;
                    steps <= steps + 6'd1;
                end else if (nudge && !budget_spent && !nudge_up && band != 5'd0) begin
                    band  <= band - 5'd1;
                    steps <= steps + 6'd1;
                end
            end else begin
                if (entry) begin
                    phase         <= SETTLING;
                    settle_cycles <= '0;
                end

                // Step the band, or fail at the ends
                if (step_request) begin
                    if (step_blocked) begin
                        fail  <= 1'b1;
                        phase <= FINISHED;
                    end else begin
                        band        <= step_up ? band + 5'd1 : band - 5'd1;
                        steps       <= steps + 6'd1;
                        phase       <= HOLDING;
                        hold_cycles <= '0;
                        low_run     <= '0;
                    end
                end else if (phase == SETTLING && !entry) begin
                    // End once the loop has locked in this band, fail if it never does
                    settle_cycles <= settle_cycles + 10'd1;
                    if (settled) begin
                        done  <= 1'b1;
                        phase <= FINISHED;
                    end else if (settle_cycles == 10'(SETTLE_LIMIT - 1)) begin
                        fail  <= 1'b1;
                        phase <= FINISHED;
                    end
                end else if (phase == HOLDING) begin
                    hold_cycles <= hold_cycles + 5'd1;
                    low_run     <= low_run_next;
                    if (release_force) begin
                        phase         <= SETTLING;
                        settle_cycles <= '0;
                    end else if (hold_cycles == 5'(HOLD_MAX_CYCLES - 1)) begin
                        fail  <= 1'b1;
                        phase <= FINISHED;
                    end
                end
            end
        end
    end

endmodule
