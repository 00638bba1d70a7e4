module twila_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cfg_we,
    input  logic       cfg_addr,
    input  logic [7:0] cfg_wdata,
    output logic [7:0] cfg_rdata,
    output logic [3:0] gain,
    output logic [3:0] slope,
    output logic       sel_ptat,
    output logic       sel_idiff,
    output logic       pd
);

    localparam logic ADDR_TRIM = 1'b0;
    localparam logic ADDR_TEST = 1'b1;
    localparam logic [7:0] TRIM_RESET = 8'h88;

    localparam logic [1:0] MODE_PTAT = 2'b01;
    localparam logic [1:0] MODE_IDIFF = 2'b10;

    logic [7:0] trim;
    logic [1:0] mode;
    logic [1:0] gap;

    wire write_trim = cfg_we && cfg_addr == ADDR_TRIM;
    wire write_test = cfg_we && cfg_addr == ADDR_TEST;
    wire test_change = write_test && cfg_wdata[2:0] != {pd, mode};

    // trim register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) trim <= TRIM_RESET;
        else if (write_trim) trim <= cfg_wdata;
    end

    // test register: power-down and test mode
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd <= 1'b0;
            mode <= 2'b00;
        end else if (write_test) begin
            pd <= cfg_wdata[2];
            mode <= cfg_wdata[1:0];
        end
    end

    // break before make: a change of mode or power-down drops both selects, which stay
    // low for two whole cycles before the new one rises, and a change inside the gap
    // restarts it; no select rises while pd is set
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gap <= 2'd0;
            sel_ptat <= 1'b0;
            sel_idiff <= 1'b0;
        end else if (test_change) begin
            gap <= 2'd2;
            sel_ptat <= 1'b0;
            sel_idiff <= 1'b0;
        end else if (gap != 2'd0) begin
            gap <= gap - 2'd1;
            if (gap == 2'd1) begin
                sel_ptat <= !pd && mode == MODE_PTAT;
                sel_idiff <= !pd && mode == MODE_IDIFF;
            end
        end
    end

    assign {slope, gain} = trim;

    // read back
    always_comb begin
        case (cfg_addr)
            ADDR_TRIM: cfg_rdata = trim;
            default:   cfg_rdata = {5'b0, pd, mode};
        endcase
    end

endmodule
