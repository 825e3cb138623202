// Register block
`timescale 1ns/1ps

module regs (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [3:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    output logic [7:0]  rdata,

    input  logic        locked,
    input  logic        search_fail,
    input  logic        cal_fail,
    input  logic        ref_lost,
    input  logic [4:0]  band,
    input  logic [4:0]  icp,
    input  logic [9:0]  dcount,
    input  logic [3:0]  state,

    output logic        enable,
    output logic        force_band_on,
    output logic        force_icp_on,
    output logic [3:0]  ndiv,
    output logic [4:0]  start_band,
    output logic [4:0]  force_band,
    output logic [4:0]  force_icp,
    output logic [11:0] trim_k,
    output logic        restart
);

    localparam logic [3:0] ADDR_CTRL       = 4'h0;
    localparam logic [3:0] ADDR_NDIV       = 4'h1;
    localparam logic [3:0] ADDR_START_BAND = 4'h2;
    localparam logic [3:0] ADDR_FORCE_BAND = 4'h3;
    localparam logic [3:0] ADDR_FORCE_ICP  = 4'h4;
    localparam logic [3:0] ADDR_K_LOW      = 4'h5;
    localparam logic [3:0] ADDR_K_HIGH     = 4'h6;
    localparam logic [3:0] ADDR_STATUS     = 4'h8;
    localparam logic [3:0] ADDR_BAND       = 4'h9;
    localparam logic [3:0] ADDR_ICP        = 4'hA;
    localparam logic [3:0] ADDR_DCOUNT_LOW = 4'hB;
    localparam logic [3:0] ADDR_DCOUNT_HIGH = 4'hC;
    localparam logic [3:0] ADDR_STATE      = 4'hD;

    localparam logic [4:0] LAST_BAND = 5'd16;

    logic       ndiv_refused;
    logic       ndiv_valid;
    logic [4:0] band_written;

    // Decode writes
    assign ndiv_valid   = wdata >= 8'd6 && wdata <= 8'd10;
    assign band_written = (wdata[4:0] > LAST_BAND) ? LAST_BAND : wdata[4:0];

    // Write settings
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b1;
            force_band_on <= 1'b0;
            force_icp_on  <= 1'b0;
            ndiv          <= 4'd10;
            start_band    <= 5'd8;
            force_band    <= 5'd0;
            force_icp     <= 5'd11;
            trim_k        <= 12'h166;
            ndiv_refused  <= 1'b0;
            restart       <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (we) begin
                case (addr)
                    ADDR_CTRL: begin
                        enable        <= wdata[0];
                        force_band_on <= wdata[1];
                        force_icp_on  <= wdata[2];
                        restart       <= wdata[1] != force_band_on || wdata[2] != force_icp_on;
                    end
                    ADDR_NDIV: begin
                        ndiv_refused <= !ndiv_valid;
                        if (ndiv_valid) begin
                            ndiv    <= wdata[3:0];
                            restart <= wdata[3:0] != ndiv;
                        end
                    end
                    ADDR_START_BAND: start_band <= band_written;
                    ADDR_FORCE_BAND: begin
                        force_band <= band_written;
                        restart    <= force_band_on && band_written != force_band;
                    end
                    ADDR_FORCE_ICP:  force_icp <= wdata[4:0];
                    ADDR_K_LOW:      trim_k[7:0] <= wdata;
                    ADDR_K_HIGH:     trim_k[11:8] <= wdata[3:0];
                    default: ;
                endcase
            end
        end
    end

    // Register the read data
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= 8'h00;
        end else begin
            case (addr)
                ADDR_CTRL:        rdata <= {5'b0, force_icp_on, force_band_on, enable};
                ADDR_NDIV:        rdata <= {4'b0, ndiv};
                ADDR_START_BAND:  rdata <= {3'b0, start_band};
                ADDR_FORCE_BAND:  rdata <= {3'b0, force_band};
                ADDR_FORCE_ICP:   rdata <= {3'b0, force_icp};
                ADDR_K_LOW:       rdata <= trim_k[7:0];
                ADDR_K_HIGH:      rdata <= {4'b0, trim_k[11:8]};
                ADDR_STATUS:      rdata <= {3'b0, ndiv_refused, ref_lost, cal_fail, search_fail, locked};
                ADDR_BAND:        rdata <= {3'b0, band};
                ADDR_ICP:         rdata <= {3'b0, icp};
                ADDR_DCOUNT_LOW:  rdata <= dcount[7:0];
                ADDR_DCOUNT_HIGH: rdata <= {{6{dcount[9]}}, dcount[9:8]};
                ADDR_STATE:       rdata <= {4'b0, state};
                default:          rdata <= 8'h00;
            endcase
        end
    end

endmodule
