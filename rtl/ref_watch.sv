// Reference loss watch
`timescale 1ns/1ps

module ref_watch (
    input  logic clk_ref,
    input  logic rst_ref_n,
    input  logic fb,
    input  logic rst_fb_n,

    input  logic arm,
    output logic lost,
    output logic lost_sync
);

    localparam int GAP_LIMIT  = 2;
    localparam int GOOD_EDGES = 8;

    logic [1:0] ref_gray;
    logic       armed_fb;

    // Early detector: sampled on FB's falling edge, compared on its rising edge
    logic [1:0] sample_fall;
    logic [1:0] last_fall;
    logic       seen_rise;
    logic [1:0] gap_rise;
    logic [3:0] good_rise;
    logic       lost_rise;

    // Late detector: sampled on FB's rising edge, compared on its falling edge
    logic [1:0] sample_rise;
    logic [1:0] last_rise;
    logic       seen_fall;
    logic [1:0] gap_fall;
    logic [3:0] good_fall;
    logic       lost_fall;

    // Count reference edges in a 2-bit Gray code
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            ref_gray <= 2'b00;
        else
            ref_gray <= {ref_gray[0], !ref_gray[1]};
    end

    sync2 arm_to_fb (
        .clk   (fb),
        .rst_n (rst_fb_n),
        .d     (arm),
        .q     (armed_fb)
    );

    // Sample the count on both FB edges
    always_ff @(negedge fb or negedge rst_fb_n) begin
        if (!rst_fb_n)
            sample_fall <= 2'b00;
        else
            sample_fall <= ref_gray;
    end

    always_ff @(posedge fb or negedge rst_fb_n) begin
        if (!rst_fb_n)
            sample_rise <= 2'b00;
        else
            sample_rise <= ref_gray;
    end

    // A window with one to three reference edges changes the sample, one with none leaves it
    assign seen_rise = sample_fall != last_fall;
    assign seen_fall = sample_rise != last_rise;

    // Count windows without a reference edge, compared on the opposite FB edge
    always_ff @(posedge fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            last_fall <= 2'b00;
            gap_rise  <= '0;
            good_rise <= '0;
            lost_rise <= 1'b0;
        end else begin
            last_fall <= sample_fall;
            if (!armed_fb) begin
                gap_rise  <= '0;
                good_rise <= '0;
                lost_rise <= 1'b0;
            end else if (seen_rise) begin
                gap_rise <= '0;
                if (good_rise != 4'(GOOD_EDGES))
                    good_rise <= good_rise + 4'd1;
                if (good_rise == 4'(GOOD_EDGES - 1))
                    lost_rise <= 1'b0;
            end else begin
                good_rise <= '0;
                if (gap_rise != 2'(GAP_LIMIT))
                    gap_rise <= gap_rise + 2'd1;
                if (gap_rise == 2'(GAP_LIMIT - 1))
                    lost_rise <= 1'b1;
            end
        end
    end

    always_ff @(negedge fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            last_rise <= 2'b00;
            gap_fall  <= '0;
            good_fall <= '0;
            lost_fall <= 1'b0;
        end else begin
            last_rise <= sample_rise;
            if (!armed_fb) begin
                gap_fall  <= '0;
                good_fall <= '0;
                lost_fall <= 1'b0;
            end else if (seen_fall) begin
                gap_fall <= '0;
                if (good_fall != 4'(GOOD_EDGES))
                    good_fall <= good_fall + 4'd1;
                if (good_fall == 4'(GOOD_EDGES - 1))
                    lost_fall <= 1'b0;
            end else begin
                good_fall <= '0;
                if (gap_fall != 2'(GAP_LIMIT))
                    gap_fall <= gap_fall + 2'd1;
                if (gap_fall == 2'(GAP_LIMIT - 1))
                    lost_fall <= 1'b1;
            end
        end
    end

    // Flag on whichever detector sees the gap first
    assign lost = lost_rise || lost_fall;

    sync2 lost_to_ref (
        .clk   (clk_ref),
        .rst_n (rst_ref_n),
        .d     (lost),
        .q     (lost_sync)
    );

endmodule
