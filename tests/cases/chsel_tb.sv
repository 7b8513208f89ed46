// ---------------------------------------------------------------------------
// chsel_tb.sv  self-checking bench for the channel controller
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module chsel_tb;

    localparam real PERIOD = 1000.0;    // 1 MHz

    logic       clk = 1'b0;
    logic       clock_run = 1'b1;
    logic       rst_n;
    logic       en;
    logic       st;
    logic [1:0] sel;
    wire  [3:0] on;
    wire  [3:0] inj;
    wire        ready;

    chsel dut (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .st    (st),
        .sel   (sel),
        .on    (on),
        .inj   (inj),
        .ready (ready)
    );

    always begin
        #(PERIOD / 2);
        if (clock_run) clk = ~clk;
    end

    // -----------------------------------------------------------------------
    // Expectations, which the plusargs can override
    // -----------------------------------------------------------------------

    logic [3:0] expect_on;
    int         ready_min;
    int         ready_max;
    int         dwell_clocks;
    int         min_gap;
    int         model_gap;
    int         seed;
    logic [127:0] test_case;

    initial begin
        expect_on    = 4'b0100;
        ready_min    = 70;
        ready_max    = 76;
        dwell_clocks = 64;
        min_gap      = 2;
        model_gap    = 3;
        seed         = 1;
        test_case    = "select";
        $timeformat(-9, 1, " ns", 12);
        void'($value$plusargs("expect_on=%h", expect_on));
        void'($value$plusargs("ready_min=%d", ready_min));
        void'($value$plusargs("ready_max=%d", ready_max));
        void'($value$plusargs("dwell=%d", dwell_clocks));
        void'($value$plusargs("min_gap=%d", min_gap));
        void'($value$plusargs("model_gap=%d", model_gap));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("case=%s", test_case));
    end

    // -----------------------------------------------------------------------
    // Bookkeeping
    // -----------------------------------------------------------------------

    int failures    = 0;
    int unknowns    = 0;
    int connections = 0;
    int ready_rises = 0;
    int checks      = 0;
    logic checking  = 1'b0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0t: %s", $realtime, message);
    endtask

    function automatic logic [3:0] decode(input logic [1:0] code);
        return 4'b0001 << code;
    endfunction

    // -----------------------------------------------------------------------
    // Reference model
    // -----------------------------------------------------------------------

    // The pins reach the sequence three edges late: two synchroniser stages,
    // then the edge at which the controller sees that its code moved. From
    // that edge the lines stay low for model_gap clocks, the new channel
    // connects if en is set, and ready follows dwell_clocks later, gated by
    // the pins themselves. st reaches inj through two stages.
    logic [2:0] code_seen1, code_seen2, code_seen3;
    logic       st_seen1, st_seen2;
    int         model_edges;
    int         model_age;
    logic [3:0] model_on;
    logic [3:0] model_inj;

    function automatic void model_reset();
        code_seen1  = 3'b000;
        code_seen2  = 3'b000;
        code_seen3  = 3'b000;
        st_seen1    = 1'b0;
        st_seen2    = 1'b0;
        model_edges = 0;
        model_age   = 0;
        model_on    = 4'b0000;
        model_inj   = 4'b0000;
    endfunction

    function automatic void model_step();
        logic [2:0] code_before;
        code_before = code_seen3;
        code_seen3  = code_seen2;
        code_seen2  = code_seen1;
        code_seen1  = {en, sel};
        st_seen2    = st_seen1;
        st_seen1    = st;

        if (code_seen3 != code_before) model_age = 0;
        else if (model_age < 100000)     model_age++;

        if (model_age >= model_gap && code_seen3[2]) model_on = decode(code_seen3[1:0]);
        else                                         model_on = 4'b0000;
        model_inj = model_on & {4{st_seen2}};
    endfunction

    function automatic logic model_ready();
        return model_on != 4'b0000 && model_age >= model_gap + dwell_clocks
               && en === 1'b1 && sel === code_seen3[1:0];
    endfunction

    // rst_n clears at once. The reset synchroniser then holds the design for
    // two more edges after rst_n rises.
    always @(rst_n)
        if (rst_n !== 1'b1) model_reset();

    always @(posedge clk) begin
        if (rst_n !== 1'b1)       model_reset();
        else if (model_edges < 2) model_edges++;
        else                      model_step();
    end

    // -----------------------------------------------------------------------
    // Design against the model, and unknown outputs
    // -----------------------------------------------------------------------

    function automatic int unknown_bits();
        logic [8:0] outputs;
        int count;
        outputs = {on, inj, ready};
        count   = 0;
        foreach (outputs[bit_index])
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;
        return count;
    endfunction

    task automatic count_unknowns();
        int count;
        count = unknown_bits();
        if (checking && count > 0) begin
            unknowns += count;
            $display("UNKNOWN %0t: on=%b inj=%b ready=%b", $realtime, on, inj, ready);
        end
    endtask

    task automatic compare(input string where);
        logic expect_ready;
        if (!checking) return;
        checks++;
        count_unknowns();
        expect_ready = model_ready();
        if (on !== model_on || inj !== model_inj || ready !== expect_ready)
            fail($sformatf("%0s: on=%b inj=%b ready=%b, model on=%b inj=%b ready=%b",
                           where, on, inj, ready, model_on, model_inj, expect_ready));
    endtask

    always @(posedge clk) begin
        #1;
        compare("after clock");
    end

    always @(en or sel or st or rst_n) begin
        #1;
        compare("after pins");
    end

    always @(on or inj or ready) begin
        #0;
        count_unknowns();
    end

    // -----------------------------------------------------------------------
    // Break before make, dwell and inj, sampled after each edge
    // -----------------------------------------------------------------------

    logic [3:0] on_sampled      = '0;
    logic       was_connected   = 1'b0;
    int         gap_clocks      = 0;
    int         connected_clocks = 0;
    int         st_stable       = 0;
    int         pins_stable     = 0;
    logic       st_last;
    logic [2:0] pins_last;
    logic       rst_last;
    logic       rst_fell = 1'b0;

    always @(negedge rst_n) rst_fell = 1'b1;

    always @(posedge clk) begin
        #1;
        st_stable   = (st === st_last) ? st_stable + 1 : 0;
        st_last     = st;
        pins_stable = ({en, sel} === pins_last && rst_n && rst_last && !rst_fell) ? pins_stable + 1 : 0;
        rst_fell    = 1'b0;
        pins_last   = {en, sel};
        rst_last    = rst_n;

        if (checking) begin
            if ($countones(on) > 1)
                fail($sformatf("two lines on: on=%b", on));

            if (on != on_sampled) begin
                if (on != 4'b0000) begin
                    if (on_sampled != 4'b0000)
                        fail($sformatf("on moved from %b to %b with no gap", on_sampled, on));
                    else if (was_connected && gap_clocks < min_gap)
                        fail($sformatf("gap of %0d clocks before on=%b", gap_clocks, on));
                    connections++;
                    was_connected = 1'b1;
                end
                gap_clocks       = 0;
                connected_clocks = 0;
            end

            if (on == 4'b0000) gap_clocks++;
            else               connected_clocks++;
            on_sampled = on;

            if ((inj & ~on) != 4'b0000)
                fail($sformatf("inj=%b without on=%b", inj, on));
            if (st_stable >= 2 && inj != (on & {4{st}}))
                fail($sformatf("inj=%b, expected %b with st=%b", inj, on & {4{st}}, st));

            if (pins_stable >= 8 && on != (en ? decode(sel) : 4'b0000))
                fail($sformatf("on=%b settled wrong for en=%b sel=%0d", on, en, sel));
        end

    end

    // -----------------------------------------------------------------------
    // Ready against the pins, checked 1 ns after any change
    // -----------------------------------------------------------------------

    always @(ready or en or sel or on) begin
        #1 #0;
        if (checking && ready === 1'b1 && !(en === 1'b1 && on === decode(sel)))
            fail($sformatf("ready with en=%b sel=%0d on=%b", en, sel, on));
    end

    always @(posedge ready) begin
        if (checking) begin
            ready_rises++;
            if (connected_clocks < dwell_clocks)
                fail($sformatf("ready after %0d connected clocks", connected_clocks));
        end
    end

    // -----------------------------------------------------------------------
    // Stimulus helpers
    // -----------------------------------------------------------------------

    // Pins move at least 5 ns away from a rising edge. A pin that moves on the
    // edge is a race in the simulator, not a case of the design.
    task automatic clear_of_edges();
        real phase;
        phase = $realtime - PERIOD * $floor($realtime / PERIOD);
        if (phase > PERIOD / 2 - 5.0 && phase < PERIOD / 2 + 5.0) #10;
    endtask

    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic start(input logic en_value, input logic [1:0] sel_value);
        rst_n = 1'b0;
        en    = en_value;
        sel   = sel_value;
        st    = 1'b0;
        #1;
        checking = 1'b1;
        #(3.3 * PERIOD);
        rst_n = 1'b1;
    endtask

    task automatic wait_ready(input int limit);
        int count;
        count = 0;
        while (ready !== 1'b1 && count < limit) begin
            @(posedge clk);
            #1;
            count++;
        end
        if (ready !== 1'b1) fail($sformatf("no ready within %0d clocks", limit));
    endtask

    task automatic stop_clock();
        @(negedge clk);
        clock_run = 1'b0;
        #(PERIOD);
    endtask

    task automatic run_clock();
        clock_run = 1'b1;
    endtask

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------

    task automatic case_select();
        int count;
        int connect_at;
        start(1'b1, 2'd2);

        count      = 0;
        connect_at = -1;
        while (ready !== 1'b1 && count < 200) begin
            @(posedge clk);
            #1;
            count++;
            if (connect_at < 0 && on !== 4'b0000) connect_at = count;
        end
        $display("connect_clocks = %0d", connect_at);
        $display("ready_clocks = %0d", count);

        if (on !== expect_on)
            fail($sformatf("on=%b, expected %b", on, expect_on));
        if (count < ready_min || count > ready_max)
            fail($sformatf("ready after %0d clocks, expected %0d..%0d", count, ready_min, ready_max));
        if (count - connect_at != dwell_clocks)
            fail($sformatf("ready %0d clocks after connection, expected %0d",
                           count - connect_at, dwell_clocks));

        #(0.3 * PERIOD);
        st = 1'b1;
        clocks(4);
        #1;
        if (inj !== (expect_on & 4'b1111))
            fail($sformatf("inj=%b with st high, expected %b", inj, expect_on));
        #(0.3 * PERIOD);
        st = 1'b0;
        clocks(4);
        #1;
        if (inj !== 4'b0000) fail($sformatf("inj=%b with st low", inj));
    endtask

    task automatic case_stop();
        logic [3:0] on_held;
        start(1'b1, 2'd1);
        wait_ready(100);

        // sel changes with the clock stopped
        stop_clock();
        on_held = on;
        sel = 2'd3;
        #10;
        if (ready !== 1'b0) fail("ready still high 10 ns after sel moved, clock stopped");
        if (on !== on_held) fail("on moved with the clock stopped");

        // back to the connected code, still no clock
        sel = 2'd1;
        #10;
        if (ready !== 1'b1) fail("ready low with sel back on the connected channel");

        // en drops with the clock stopped
        en = 1'b0;
        #10;
        if (ready !== 1'b0) fail("ready still high 10 ns after en fell, clock stopped");
        en = 1'b1;
        #10;

        // the new code goes through the whole sequence
        sel = 2'd3;
        #1;
        run_clock();
        wait_ready(100);
        if (on !== 4'b1000) fail($sformatf("on=%b after moving to channel 3", on));

        // en low parks every output
        #(0.4 * PERIOD);
        en = 1'b0;
        #1;
        if (ready !== 1'b0) fail("ready high with en low");
        clocks(8);
        #1;
        if (on !== 4'b0000 || inj !== 4'b0000) fail("outputs not parked with en low");
    endtask

    task automatic case_reset();
        start(1'b1, 2'd1);
        wait_ready(100);

        // rst_n falls mid-cycle with st high and the clock running
        #(0.3 * PERIOD);
        st = 1'b1;
        clocks(4);
        #(0.2 * PERIOD);
        rst_n = 1'b0;
        #1;
        if (on !== 4'b0000 || inj !== 4'b0000 || ready !== 1'b0)
            fail($sformatf("on=%b inj=%b ready=%b in reset", on, inj, ready));
        clocks(3);
        #(0.2 * PERIOD);
        rst_n = 1'b1;
        wait_ready(100);
        if (on !== 4'b0010 || inj !== 4'b0010)
            fail($sformatf("on=%b inj=%b after release, expected channel 1", on, inj));

        // rst_n pulses with the clock stopped
        stop_clock();
        rst_n = 1'b0;
        #10;
        if (on !== 4'b0000 || inj !== 4'b0000 || ready !== 1'b0)
            fail("outputs held through reset with the clock stopped");
        rst_n = 1'b1;
        #10;
        run_clock();
        wait_ready(100);
        clocks(4);
    endtask

    task automatic case_scan();
        int hold;
        start(1'b1, 2'd0);
        wait_ready(100);
        #(0.3 * PERIOD);

        // sel, en and st move at random, asynchronous instants, held for
        // anything from a fraction of a clock to beyond the ready dwell
        for (int step = 0; step < 400; step++) begin
            hold = $urandom(seed) % 100;
            seed = seed + 1;
            clear_of_edges();
            case (hold % 5)
                0:       sel = $urandom % 4;
                1:       en  = ($urandom % 8) != 0;
                2:       st  = ~st;
                default: sel = $urandom % 4;
            endcase
            if (hold < 20)      #(0.2 * PERIOD + hold * 37.0);
            else if (hold < 60) #(hold * PERIOD / 10.0 + 13.0);
            else                #((hold + 10) * PERIOD + 7.0);
        end
        clocks(100);

        $display("connections = %0d", connections);
        $display("ready_rises = %0d", ready_rises);
        if (connections < 20) fail($sformatf("only %0d connections in the scan", connections));
        if (ready_rises < 10) fail($sformatf("only %0d ready rises in the scan", ready_rises));
    endtask

    // -----------------------------------------------------------------------
    // Main
    // -----------------------------------------------------------------------

    initial begin
        #2;
        if      (test_case == "select") case_select();
        else if (test_case == "stop")   case_stop();
        else if (test_case == "reset")  case_reset();
        else if (test_case == "scan")   case_scan();
        else                            fail($sformatf("unknown case %0s", test_case));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $display("%s", (failures == 0 && unknowns == 0) ? "PASS" : "FAIL");
        $finish;
    end

endmodule
