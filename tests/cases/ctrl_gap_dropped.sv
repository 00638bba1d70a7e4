// deliberate test bug: the selects follow the written mode at the write edge, with no break before make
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
    output logic       sel_idiff
);

    localparam logic ADDR_TRIM = 1'b0;
    localparam logic ADDR_TEST = 1'b1;
    localparam logic [7:0] TRIM_RESET = 8'h88;

    localparam logic [1:0] MODE_PTAT = 2'b01;
    localparam logic [1:0] MODE_IDIFF = 2'b10;

    logic [7:0] trim;
    logic [1:0] mode;

    wire write_trim = cfg_we && cfg_addr == ADDR_TRIM;
    wire write_test = cfg_we && cfg_addr == ADDR_TEST;

    // trim register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) trim <= TRIM_RESET;
        else if (write_trim) trim <= cfg_wdata;
    end

    // test mode
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) mode <= 2'b00;
        else if (write_test) mode <= cfg_wdata[1:0];
    end

    // selects
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel_ptat <= 1'b0;
            sel_idiff <= 1'b0;
        end else if (write_test) begin
            sel_ptat <= cfg_wdata[1:0] == MODE_PTAT;
            sel_idiff <= cfg_wdata[1:0] == MODE_IDIFF;
        end
    end

    assign {slope, gain} = trim;

    // read back
    always_comb begin
        case (cfg_addr)
            ADDR_TRIM: cfg_rdata = trim;
            default:   cfg_rdata = {6'b0, mode};
        endcase
    end

endmodule
