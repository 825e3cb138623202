// Loop sequencer
`timescale 1ns/1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       enable,
    input  logic       restart,
    input  logic       force_band_on,
    input  logic       force_icp_on,
    input  logic [3:0] ndiv,
    input  logic [4:0] force_icp,

    input  logic       cmp_hi,
    input  logic       cmp_lo,

    input  logic       search_hold,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic       band_budget_spent,
    output logic       search_active,
    output logic       search_step,
    output logic       search_step_up,
    output logic       band_load,
    output logic       band_nudge,
    output logic       band_nudge_up,

    input  logic       trim_done,
    input  logic       trim_fail,
    input  logic [4:0] trim_code,
    input  logic [1:0] trim_vsel,
    input  logic [1:0] trim_tap,
    input  logic       trim_band_step,
    input  logic       trim_band_step_up,
    output logic       trim_active,

    input  logic       lock_in,
    input  logic       lock_lost,
    output logic       lock_active,
    output logic       lock_trip,

    input  logic       ref_lost,
    output logic       ref_arm,

    output logic [3:0] state_code,
    output logic       pd,
    output logic       div_rstb,
    output logic       cp_en,
    output logic       vforce,
    output logic [1:0] vsel,
    output logic       out_en,
    output logic       locked,
    output logic       freeze,
    output logic [4:0] icp,
    output logic       search_failed,
    output logic       cal_failed
);

    localparam int BIAS_WAIT_CYCLES      = 100;
    localparam int PRESET_CYCLES         = 8;
    localparam int PRESET_RELEASE_CYCLES = 4;
    localparam int RELOCK_HOLD_CYCLES    = 8;
    localparam int DRAIN_CYCLES          = 4;

    // Search code round(SEARCH_K / N), retuned from the model's loop runs
    localparam int SEARCH_K = 275;

    localparam logic [3:0] OFF      = 4'd0;
    localparam logic [3:0] BIAS     = 4'd1;
    localparam logic [3:0] PRESET   = 4'd2;
    localparam logic [3:0] SEARCH   = 4'd3;
    localparam logic [3:0] TRIM     = 4'd4;
    localparam logic [3:0] RELOCK   = 4'd5;
    localparam logic [3:0] LOCKED   = 4'd6;
    localparam logic [3:0] FAIL     = 4'd7;
    localparam logic [3:0] HOLDOVER = 4'd8;
    localparam logic [3:0] DRAIN    = 4'd9;

    localparam logic [1:0] TO_OFF    = 2'd0;
    localparam logic [1:0] TO_PRESET = 2'd1;
    localparam logic [1:0] TO_SEARCH = 2'd2;

    localparam logic [1:0] TAP_VM = 2'b00;

    localparam logic [4:0] SEARCH_CODE_12 = search_code(6);
    localparam logic [4:0] SEARCH_CODE_14 = search_code(7);
    localparam logic [4:0] SEARCH_CODE_16 = search_code(8);
    localparam logic [4:0] SEARCH_CODE_18 = search_code(9);
    localparam logic [4:0] SEARCH_CODE_20 = search_code(10);

    logic [3:0] state;
    logic [6:0] timer;
    logic [1:0] drain_target;
    logic       relock_hold;
    logic       resume_trim;
    logic       trip;
    logic [4:0] preset_code;

    assign trip = (cmp_hi || cmp_lo) && !force_band_on;

    // Pick the search code for this N
    always_comb begin
        case (ndiv)
            4'd6:    preset_code = SEARCH_CODE_12;
            4'd7:    preset_code = SEARCH_CODE_14;
            4'd8:    preset_code = SEARCH_CODE_16;
            4'd9:    preset_code = SEARCH_CODE_18;
            default: preset_code = SEARCH_CODE_20;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= OFF;
            timer          <= '0;
            drain_target   <= TO_OFF;
            relock_hold    <= 1'b0;
            resume_trim    <= 1'b0;
            search_step    <= 1'b0;
            search_step_up <= 1'b0;
            band_nudge     <= 1'b0;
            band_nudge_up  <= 1'b0;
            icp            <= '0;
            search_failed  <= 1'b0;
            cal_failed     <= 1'b0;
        end else if ((!enable || restart) && state != OFF && state != BIAS && state != DRAIN && state != FAIL) begin
            // Close the pin before a restart or power-down
            state        <= DRAIN;
            timer        <= '0;
            drain_target <= enable ? TO_PRESET : TO_OFF;
        end else begin
            band_nudge <= 1'b0;
            case (state)
                OFF: if (enable) begin
                    state <= BIAS;
                    timer <= '0;
                end

                // Wait for the bias to start
                BIAS: begin
                    timer <= timer + 7'd1;
                    if (!enable) begin
                        state <= OFF;
                    end else if (timer == 7'(BIAS_WAIT_CYCLES - 1)) begin
                        state <= PRESET;
                        timer <= '0;
                    end
                end

                // Load band, code and ratio with the dividers held
                PRESET: begin
                    timer         <= timer + 7'd1;
                    icp           <= force_icp_on ? force_icp : preset_code;
                    search_step   <= 1'b0;
                    search_failed <= 1'b0;
                    cal_failed    <= 1'b0;
                    if (timer == 7'(PRESET_CYCLES - 1)) begin
                        timer <= '0;
                        state <= SEARCH;
                    end
                end

                // Step bands until the loop locks in one
                SEARCH: begin
                    search_step <= 1'b0;
                    if (force_icp_on)
                        icp <= force_icp;
                    if (search_fail) begin
                        state         <= FAIL;
                        search_failed <= 1'b1;
                    end else if (search_done) begin
                        if (force_icp_on) begin
                            state       <= RELOCK;
                            relock_hold <= 1'b0;
                        end else begin
                            state <= TRIM;
                        end
                    end
                end

                // Trim the pump, or hold if the reference goes
                TRIM: begin
                    if (ref_lost) begin
                        state       <= HOLDOVER;
                        resume_trim <= 1'b1;
                    end else if (trim_fail) begin
                        state      <= FAIL;
                        cal_failed <= 1'b1;
                    end else if (trim_done && trim_band_step && !force_band_on && band_budget_spent) begin
                        // End the search rather than step past the budget
                        state         <= FAIL;
                        search_failed <= 1'b1;
                    end else if (trim_done) begin
                        state         <= RELOCK;
                        relock_hold   <= 1'b1;
                        timer         <= '0;
                        icp           <= trim_code;
                        band_nudge    <= trim_band_step && !force_band_on;
                        band_nudge_up <= trim_band_step_up;
                    end
                end

                // Hold VINT at the trim's tap, then close the loop
                RELOCK: begin
                    if (force_icp_on)
                        icp <= force_icp;
                    if (ref_lost) begin
                        state       <= HOLDOVER;
                        resume_trim <= 1'b0;
                    end else if (relock_hold) begin
                        timer <= timer + 7'd1;
                        if (timer == 7'(RELOCK_HOLD_CYCLES - 1))
                            relock_hold <= 1'b0;
                    end else if (trip) begin
                        state          <= DRAIN;
                        timer          <= '0;
                        drain_target   <= TO_SEARCH;
                        search_step    <= 1'b1;
                        search_step_up <= cmp_hi;
                    end else if (lock_in) begin
                        state <= LOCKED;
                    end
                end

                // Keep the pin open until a trip or a loss of lock
                LOCKED: begin
                    if (force_icp_on)
                        icp <= force_icp;
                    if (ref_lost) begin
                        state       <= HOLDOVER;
                        resume_trim <= 1'b0;
                    end else if (trip) begin
                        state          <= DRAIN;
                        timer          <= '0;
                        drain_target   <= TO_SEARCH;
                        search_step    <= 1'b1;
                        search_step_up <= cmp_hi;
                    end else if (lock_lost) begin
                        state       <= RELOCK;
                        relock_hold <= 1'b0;
                    end
                end

                // Stay closed until disabled or restarted
                FAIL: begin
                    if (!enable)
                        state <= OFF;
                    else if (restart) begin
                        state        <= DRAIN;
                        timer        <= '0;
                        drain_target <= TO_PRESET;
                    end
                end

                // Wait for the reference to return
                HOLDOVER: if (!ref_lost) begin
                    if (resume_trim) begin
                        state <= TRIM;
                    end else begin
                        state       <= RELOCK;
                        relock_hold <= 1'b0;
                    end
                end

                // Let the pin stop before the band or ratio changes
                DRAIN: begin
                    timer <= timer + 7'd1;
                    if (!enable)
                        drain_target <= TO_OFF;
                    else if (restart)
                        drain_target <= TO_PRESET;
                    if (timer == 7'(DRAIN_CYCLES - 1)) begin
                        timer <= '0;
                        if (!enable)
                            state <= OFF;
                        else if (restart)
                            state <= PRESET;
                        else case (drain_target)
                            TO_PRESET: state <= PRESET;
                            TO_SEARCH: begin
                                state <= SEARCH;
                                icp   <= force_icp_on ? force_icp : preset_code;
                            end
                            default:   state <= OFF;
                        endcase
                    end
                end

                default: state <= OFF;
            endcase
        end
    end

    // Drive the controls of each state
    always_comb begin
        pd            = state == OFF;
        div_rstb      = !(state == OFF || state == BIAS ||
                          (state == PRESET && timer < 7'(PRESET_RELEASE_CYCLES)));
        cp_en         = 1'b0;
        vforce        = 1'b0;
        vsel          = TAP_VM;
        out_en        = state == LOCKED;
        locked        = state == LOCKED;
        freeze        = state == HOLDOVER;
        search_active = state == SEARCH;
        trim_active   = state == TRIM;
        lock_active   = (state == SEARCH && !search_hold) || (state == RELOCK && !relock_hold) || state == LOCKED;
        lock_trip     = trip;
        ref_arm       = state == TRIM || state == RELOCK || state == LOCKED || state == HOLDOVER;
        band_load     = state == PRESET;
        state_code    = state;

        case (state)
            PRESET: vforce = 1'b1;
            SEARCH: begin
                vforce = search_hold;
                cp_en  = !search_hold;
            end
            TRIM: begin
                vforce = 1'b1;
                vsel   = trim_vsel;
            end
            RELOCK: begin
                vforce = relock_hold;
                vsel   = relock_hold ? trim_tap : TAP_VM;
                cp_en  = !relock_hold;
            end
            LOCKED: cp_en = 1'b1;
            default: ;
        endcase
    end

    function automatic logic [4:0] search_code(input int ratio);
        int code;
        code = (SEARCH_K + ratio) / (2 * ratio);
        return (code > 31) ? 5'd31 : 5'(code);
    endfunction

endmodule
