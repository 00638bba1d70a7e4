`timescale 1ns / 1ps

module twila_ctrl_tb;

    localparam real PERIOD = 20.0;
    localparam int RANDOM_CYCLES = 4000;
    localparam int MAX_REPORTS = 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cfg_we = 1'b0;
    logic       cfg_addr = 1'b0;
    logic [7:0] cfg_wdata = 8'h00;
    logic [7:0] cfg_rdata;
    logic [3:0] gain;
    logic [3:0] slope;
    logic       sel_ptat;
    logic       sel_idiff;
    logic       pd;

    twila_ctrl dut (
        .clk(clk), .rst_n(rst_n), .cfg_we(cfg_we), .cfg_addr(cfg_addr), .cfg_wdata(cfg_wdata),
        .cfg_rdata(cfg_rdata), .gain(gain), .slope(slope), .sel_ptat(sel_ptat), .sel_idiff(sel_idiff),
        .pd(pd)
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    int seed = 20261;

    function automatic void fail(input string message);
        failures++;
        if (failures <= MAX_REPORTS) $display("fail at %t: %s", $realtime, message);
    endfunction

    // reference model
    logic [7:0] model_trim;
    logic [1:0] model_mode;
    logic       model_pd;
    logic       model_ptat;
    logic       model_idiff;
    int         model_edges;
    int         model_rise_edge;

    function automatic void model_reset();
        model_trim = 8'h88;
        model_mode = 2'b00;
        model_pd = 1'b0;
        model_ptat = 1'b0;
        model_idiff = 1'b0;
        model_rise_edge = -1;
    endfunction

    function automatic void model_edge(input logic we, input logic addr, input logic [7:0] data);
        model_edges++;
        if (we && !addr) model_trim = data;

        if (we && addr && data[2:0] != {model_pd, model_mode}) begin
            model_pd = data[2];
            model_mode = data[1:0];
            model_ptat = 1'b0;
            model_idiff = 1'b0;
            model_rise_edge = model_edges + 2;
        end else if (model_edges == model_rise_edge) begin
            model_ptat = !model_pd && model_mode == 2'b01;
            model_idiff = !model_pd && model_mode == 2'b10;
            model_rise_edge = -1;
        end
    endfunction

    function automatic logic [7:0] model_read(input logic addr);
        return addr ? {5'b0, model_pd, model_mode} : model_trim;
    endfunction

    function automatic logic test_changes(input logic we, input logic addr, input logic [7:0] data);
        return we && addr && data[2:0] != {model_pd, model_mode};
    endfunction

    // gap and power-down monitors, kept apart from the model
    int gap_low = -1;
    logic ptat_before = 1'b0;
    logic idiff_before = 1'b0;

    always @(sel_ptat or sel_idiff)
        if (sel_ptat === 1'b1 && sel_idiff === 1'b1) fail("sel_ptat and sel_idiff both high");

    function automatic void watch_gap(input logic test_written);
        if (test_written) gap_low = 0;
        if (gap_low >= 0) begin
            if ((sel_ptat && !ptat_before) || (sel_idiff && !idiff_before)) begin
                if (gap_low != 2)
                    fail($sformatf("select rose after %0d low cycles instead of 2", gap_low));
                gap_low = -1;
            end else if (!sel_ptat && !sel_idiff) begin
                gap_low++;
            end
        end
        if (test_written && (sel_ptat || sel_idiff))
            fail("select still high after a change of the test register");
        ptat_before = sel_ptat;
        idiff_before = sel_idiff;
    endfunction

    function automatic void watch_power_down(input string where);
        if (pd === 1'b1 && (sel_ptat !== 1'b0 || sel_idiff !== 1'b0))
            fail($sformatf("%s: sel_ptat %b sel_idiff %b in power-down", where, sel_ptat, sel_idiff));
    endfunction

    // output checks
    function automatic int unknown_count();
        int count = 0;
        if ($isunknown(cfg_rdata)) count++;
        if ($isunknown(gain)) count++;
        if ($isunknown(slope)) count++;
        if ($isunknown(sel_ptat)) count++;
        if ($isunknown(sel_idiff)) count++;
        if ($isunknown(pd)) count++;
        return count;
    endfunction

    function automatic void compare(input string where);
        checks++;
        if (cfg_rdata !== model_read(cfg_addr))
            fail($sformatf("%s: cfg_rdata %h at address %0d, model %h", where, cfg_rdata, cfg_addr,
                           model_read(cfg_addr)));
        if ({slope, gain} !== model_trim)
            fail($sformatf("%s: slope %h gain %h, model %h", where, slope, gain, model_trim));
        if (sel_ptat !== model_ptat || sel_idiff !== model_idiff)
            fail($sformatf("%s: sel_ptat %b sel_idiff %b, model %b %b", where, sel_ptat, sel_idiff,
                           model_ptat, model_idiff));
        if (pd !== model_pd)
            fail($sformatf("%s: pd %b, model %b", where, pd, model_pd));
        watch_power_down(where);
    endfunction

    // every output known, at both read addresses
    task automatic check_known(input string where);
        logic addr_before = cfg_addr;
        int count;
        for (int addr = 0; addr < 2; addr++) begin
            cfg_addr = addr[0];
            #1;
            count = unknown_count();
            if (count > 0) begin
                unknown_outputs += count;
                fail($sformatf("%s: %0d outputs unknown at address %0d", where, count, addr));
            end
            compare(where);
        end
        cfg_addr = addr_before;
        #1;
    endtask

    // one bus cycle, driven after the falling edge and checked before the next one
    task automatic cycle(input logic we, input logic addr, input logic [7:0] data);
        logic test_written;
        cfg_we = we;
        cfg_addr = addr;
        cfg_wdata = data;
        #1 compare("read before edge");

        @(posedge clk);
        test_written = test_changes(we, addr, data);
        model_edge(we, addr, data);

        @(negedge clk);
        compare("after edge");
        watch_gap(test_written);
    endtask

    task automatic idle(input int count);
        repeat (count) cycle(1'b0, 1'b0, 8'h00);
    endtask

    task automatic write(input logic addr, input logic [7:0] data);
        cycle(1'b1, addr, data);
    endtask

    task automatic read(input logic addr);
        cycle(1'b0, addr, 8'hff);
    endtask

    task automatic set_mode(input logic [1:0] mode);
        write(1'b1, {5'b10101, 1'b0, mode});
        idle(4);
    endtask

    task automatic set_test(input logic power_down, input logic [1:0] mode);
        write(1'b1, {5'b0, power_down, mode});
    endtask

    // checked against the code itself and not the model
    task automatic expect_trim(input logic [7:0] code, input string where);
        cfg_addr = 1'b0;
        #1;
        if ({slope, gain} !== code || cfg_rdata !== code)
            fail($sformatf("%s: trim outputs %h read %h, written %h", where, {slope, gain}, cfg_rdata, code));
    endtask

    // called after a falling edge, with an offset short of the rising one
    task automatic reset(input int offset, input string where);
        cfg_we = 1'b0;
        #offset rst_n = 1'b0;
        model_reset();
        gap_low = -1;
        check_known({where, ", reset asserted"});

        @(negedge clk);
        check_known({where, ", in reset"});
        #3 rst_n = 1'b1;
        check_known({where, ", reset released"});

        @(posedge clk);
        model_edge(1'b0, cfg_addr, cfg_wdata);
        @(negedge clk);
        check_known({where, ", after release"});
    endtask

    // stimulus
    logic [7:0] trim_codes [$] = '{8'h5b, 8'hb5, 8'h00, 8'hff, 8'h0f, 8'hf0, 8'h88, 8'h01, 8'h80};
    int draw;

    initial begin
        $timeformat(-9, 0, " ns", 0);
        model_edges = 0;
        model_reset();

        @(negedge clk);
        reset(2, "power-up");
        read(1'b0);
        read(1'b1);

        // trim codes
        foreach (trim_codes[i]) begin
            write(1'b0, trim_codes[i]);
            read(1'b0);
            read(1'b1);
        end
        for (int code = 0; code < 256; code++) begin
            write(1'b0, code[7:0]);
            read(1'b0);
            read(1'b1);
        end

        // test register, every code: bit 2 is pd, bits 7 to 3 are ignored
        for (int code = 0; code < 256; code++) begin
            write(1'b1, code[7:0]);
            read(1'b1);
            read(1'b0);
            idle(3);
        end

        // every mode pair, both directions
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++) begin
                set_mode(from[1:0]);
                write(1'b0, {to[1:0], from[1:0], 4'h5});
                write(1'b1, {6'b0, to[1:0]});
                idle(5);
            end

        // a second write one to three cycles after the first
        for (int from = 0; from < 4; from++)
            for (int middle = 0; middle < 4; middle++)
                for (int to = 0; to < 4; to++)
                    for (int wait_cycles = 0; wait_cycles < 3; wait_cycles++) begin
                        set_mode(from[1:0]);
                        write(1'b1, {6'b0, middle[1:0]});
                        idle(wait_cycles);
                        write(1'b1, {6'b0, to[1:0]});
                        idle(4);
                    end

        // power-down in every mode, with mode changes inside it, and released with the mode kept
        foreach (trim_codes[code])
            for (int mode = 0; mode < 4; mode++) begin
                set_mode(mode[1:0]);
                write(1'b0, trim_codes[code]);
                set_test(1'b1, mode[1:0]);
                idle(4);
                read(1'b1);
                set_test(1'b1, 2'd3 - mode[1:0]);
                idle(3);
                set_test(1'b1, mode[1:0]);
                idle(3);
                expect_trim(trim_codes[code], "in power-down");
                set_test(1'b0, mode[1:0]);
                idle(4);
                expect_trim(trim_codes[code], "after power-down");
            end

        // power-down for zero to three cycles, from every mode into every mode
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++)
                for (int wait_cycles = 0; wait_cycles < 4; wait_cycles++) begin
                    set_mode(from[1:0]);
                    set_test(1'b1, from[1:0]);
                    idle(wait_cycles);
                    set_test(1'b0, to[1:0]);
                    idle(4);
                end

        // power-down written inside the gap of a mode change
        for (int mode = 1; mode < 3; mode++)
            for (int wait_cycles = 0; wait_cycles < 2; wait_cycles++) begin
                set_mode(2'd3 - mode[1:0]);
                set_test(1'b0, mode[1:0]);
                idle(wait_cycles);
                set_test(1'b1, mode[1:0]);
                idle(3);
                set_test(1'b0, mode[1:0]);
                idle(4);
            end

        // trim writes inside the gap
        set_mode(2'b01);
        write(1'b1, 8'h02);
        write(1'b0, 8'h5b);
        write(1'b0, 8'hb5);
        idle(4);

        // reset inside the gap, early and late in the low phase
        for (int mode = 1; mode < 3; mode++)
            for (int wait_cycles = 0; wait_cycles < 2; wait_cycles++)
                for (int offset = 2; offset < 7; offset += 4) begin
                    set_mode(mode[1:0]);
                    write(1'b0, 8'h3c);
                    write(1'b1, {6'b0, 2'd3 - mode[1:0]});
                    idle(wait_cycles);
                    reset(offset, "reset inside the gap");
                    idle(4);
                    set_mode(mode[1:0]);
                end

        // reset in power-down
        for (int mode = 1; mode < 3; mode++) begin
            set_mode(mode[1:0]);
            set_test(1'b1, mode[1:0]);
            idle(2);
            reset(5, "reset in power-down");
            idle(2);
        end

        // random bus traffic with occasional resets
        for (int i = 0; i < RANDOM_CYCLES; i++) begin
            draw = $random(seed);
            if (draw[11:4] == 8'h00) reset(5, "random reset");
            else cycle(draw[0] & draw[1], draw[2], draw[19:12]);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // stimulus is bounded, so this only catches a hang
    initial begin
        #(PERIOD * 200000);
        $display("error: bench did not finish");
        $fatal(1);
    end

endmodule
