// pewband control logic
`timescale 1ns/1ps

module pewband_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        cmp_hi,
    input  logic        cmp_lo,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    output logic [18:0] band,
    output logic [4:0]  icp,
    output logic        cp_en,
    output logic        vforce,
    output logic [1:0]  vsel,
    output logic [2:0]  nsel,
    output logic        div_rstb,
    output logic        out_en,
    output logic        out_rstb,
    output logic        pd,
    output logic        locked,
    output logic        search_fail,
    output logic        cal_fail,
    output logic        ref_lost
);

    localparam logic [4:0] RESET_BAND = 5'd8;
    localparam logic [3:0] RESET_NDIV = 4'd10;
    localparam logic [3:0] MIN_NDIV   = 4'd6;

    logic        rst_ref_n;
    logic        rst_fb_n;
    logic        fb_run;
    logic        cmp_hi_sync;
    logic        cmp_lo_sync;

    logic        enable;
    logic        restart;
    logic        force_band_on;
    logic        force_icp_on;
    logic [3:0]  ndiv;
    logic [4:0]  start_band;
    logic [4:0]  force_band;
    logic [4:0]  force_icp;
    logic [11:0] trim_k;

    logic [3:0]  state_code;
    logic        seq_pd;
    logic        seq_div_rstb;
    logic        seq_cp_en;
    logic        seq_vforce;
    logic [1:0]  seq_vsel;
    logic        seq_out_en;
    logic        seq_locked;
    logic        seq_freeze;
    logic [4:0]  seq_icp;
    logic        seq_search_failed;
    logic        seq_cal_failed;
    logic        cp_en_held;

    logic        search_active;
    logic        search_step;
    logic        search_step_up;
    logic        band_load;
    logic        band_nudge;
    logic        band_nudge_up;
    logic [4:0]  band_code;
    logic        search_hold;
    logic        search_done;
    logic        search_failed;
    logic        band_budget_spent;

    logic        trim_active;
    logic        trim_count_start;
    logic        trim_counting;
    logic [1:0]  trim_vsel;
    logic [1:0]  trim_tap;
    logic        trim_band_step;
    logic        trim_band_step_up;
    logic [4:0]  trim_code;
    logic [9:0]  dcount;
    logic        trim_done;
    logic        trim_failed;

    logic        lock_active;
    logic        lock_trip;
    logic        lock_count_start;
    logic        lock_in;
    logic        lock_lost;

    logic        count_done;
    logic [10:0] count;

    logic        ref_arm;
    logic        ref_lost_fb;
    logic        ref_lost_sync;

    // Release reset per clock domain
    sync2 ref_reset (
        .clk   (clk_ref),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (rst_ref_n)
    );

    // The FB domain stays in reset while the dividers are held, so that a stopped FB keeps no stale flag
    sync2 fb_reset (
        .clk   (fb),
        .rst_n (fb_run),
        .d     (1'b1),
        .q     (rst_fb_n)
    );

    sync2 #(.WIDTH(2)) comparators (
        .clk   (clk_ref),
        .rst_n (rst_ref_n),
        .d     ({cmp_hi, cmp_lo}),
        .q     ({cmp_hi_sync, cmp_lo_sync})
    );

    regs registers (
        .clk           (clk_ref),
        .rst_n         (rst_ref_n),
        .addr          (reg_addr),
        .wdata         (reg_wdata),
        .we            (reg_we),
        .rdata         (reg_rdata),
        .locked        (locked),
        .search_fail   (search_fail),
        .cal_fail      (cal_fail),
        .ref_lost      (ref_lost_sync),
        .band          (band_code),
        .icp           (icp),
        .dcount        (dcount),
        .state         (state_code),
        .enable        (enable),
        .force_band_on (force_band_on),
        .force_icp_on  (force_icp_on),
        .ndiv          (ndiv),
        .start_band    (start_band),
        .force_band    (force_band),
        .force_icp     (force_icp),
        .trim_k        (trim_k),
        .restart       (restart)
    );

    sequencer control (
        .clk            (clk_ref),
        .rst_n          (rst_ref_n),
        .enable         (enable),
        .restart        (restart),
        .force_band_on  (force_band_on),
        .force_icp_on   (force_icp_on),
        .ndiv           (ndiv),
        .force_icp      (force_icp),
        .cmp_hi         (cmp_hi_sync),
        .cmp_lo         (cmp_lo_sync),
        .search_hold    (search_hold),
        .search_done    (search_done),
        .search_fail    (search_failed),
        .band_budget_spent (band_budget_spent),
        .search_active  (search_active),
        .search_step    (search_step),
        .search_step_up (search_step_up),
        .band_load      (band_load),
        .band_nudge     (band_nudge),
        .band_nudge_up  (band_nudge_up),
        .trim_done      (trim_done),
        .trim_fail      (trim_failed),
        .trim_code      (trim_code),
        .trim_vsel      (trim_vsel),
        .trim_tap       (trim_tap),
        .trim_band_step    (trim_band_step),
        .trim_band_step_up (trim_band_step_up),
        .trim_active    (trim_active),
        .lock_in        (lock_in),
        .lock_lost      (lock_lost),
        .lock_active    (lock_active),
        .lock_trip      (lock_trip),
        .ref_lost       (ref_lost_sync),
        .ref_arm        (ref_arm),
        .state_code     (state_code),
        .pd             (seq_pd),
        .div_rstb       (seq_div_rstb),
        .cp_en          (seq_cp_en),
        .vforce         (seq_vforce),
        .vsel           (seq_vsel),
        .out_en         (seq_out_en),
        .locked         (seq_locked),
        .freeze         (seq_freeze),
        .icp            (seq_icp),
        .search_failed  (seq_search_failed),
        .cal_failed     (seq_cal_failed)
    );

    band_search search (
        .clk              (clk_ref),
        .rst_n            (rst_ref_n),
        .active           (search_active),
        .band_forced      (force_band_on),
        .step_on_entry    (search_step),
        .step_up_on_entry (search_step_up),
        .load             (band_load),
        .load_band        (force_band_on ? force_band : start_band),
        .nudge            (band_nudge),
        .nudge_up         (band_nudge_up),
        .cmp_hi           (cmp_hi_sync),
        .cmp_lo           (cmp_lo_sync),
        .settled          (lock_in),
        .locked           (seq_locked),
        .band             (band_code),
        .hold             (search_hold),
        .done             (search_done),
        .fail             (search_failed),
        .budget_spent     (band_budget_spent)
    );

    trim calibration (
        .clk              (clk_ref),
        .rst_n            (rst_ref_n),
        .active           (trim_active),
        .trim_k           (trim_k),
        .count_start      (trim_count_start),
        .counting         (trim_counting),
        .count_done       (count_done),
        .count            (count),
        .vsel             (trim_vsel),
        .tap              (trim_tap),
        .band_step        (trim_band_step),
        .band_step_up     (trim_band_step_up),
        .code             (trim_code),
        .dcount_saturated (dcount),
        .done             (trim_done),
        .fail             (trim_failed)
    );

    lock_detect lock (
        .clk         (clk_ref),
        .rst_n       (rst_ref_n),
        .active      (lock_active),
        .trip        (lock_trip),
        .count_start (lock_count_start),
        .count_done  (count_done),
        .count       (count),
        .in_lock     (lock_in),
        .lost        (lock_lost)
    );

    fb_count counter (
        .clk_ref     (clk_ref),
        .rst_ref_n   (rst_ref_n),
        .fb          (fb),
        .rst_fb_n    (rst_fb_n),
        .start       (trim_count_start || lock_count_start),
        .window_long (trim_active),
        .cancel      (!trim_counting && !lock_active),
        .done        (count_done),
        .count       (count)
    );

    ref_watch reference (
        .clk_ref   (clk_ref),
        .rst_ref_n (rst_ref_n),
        .fb        (fb),
        .rst_fb_n  (rst_fb_n),
        .arm       (ref_arm),
        .lost      (ref_lost_fb),
        .lost_sync (ref_lost_sync)
    );

    // Register the outputs
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            band        <= thermometer(RESET_BAND);
            icp         <= '0;
            pd          <= 1'b1;
            div_rstb    <= 1'b0;
            fb_run      <= 1'b0;
            cp_en_held  <= 1'b0;
            vforce      <= 1'b0;
            vsel        <= '0;
            out_en      <= 1'b0;
            nsel        <= 3'(RESET_NDIV - MIN_NDIV);
            locked      <= 1'b0;
            search_fail <= 1'b0;
            cal_fail    <= 1'b0;
        end else begin
            band        <= thermometer(band_code);
            icp         <= seq_icp;
            pd          <= seq_pd;
            div_rstb    <= seq_div_rstb;
            fb_run      <= seq_div_rstb;
            cp_en_held  <= seq_cp_en;
            locked      <= seq_locked;
            search_fail <= seq_search_failed;
            cal_fail    <= seq_cal_failed;

            // Freeze the pin and the force in holdover
            if (!seq_freeze) begin
                vforce <= seq_vforce;
                vsel   <= seq_vsel;
                out_en <= seq_out_en;
            end

            // Load the ratio only while the dividers stay in reset
            if (!seq_div_rstb && !div_rstb)
                nsel <= 3'(ndiv - MIN_NDIV);
        end
    end

    // cp_en is the one gated output: a lost reference opens the loop without a clk_ref edge
    assign cp_en    = cp_en_held && !ref_lost_fb;
    assign ref_lost = ref_lost_fb;
    assign out_rstb = rst_ref_n;

    function automatic logic [18:0] thermometer(input logic [4:0] code);
        logic [18:0] bits;
        for (int position = 0; position < 19; position++)
            bits[position] = 5'(position) < code;
        return bits;
    endfunction

endmodule
