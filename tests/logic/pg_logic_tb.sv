// PaceGuard logic bench
`timescale 1ns / 1ps

module pg_logic_tb;

    localparam realtime US = 1000.0;
    localparam realtime PERIOD = 500.0 * US;
    localparam int PERIOD_NS = 500_000;
    localparam int HALF_NS = PERIOD_NS / 2;
    localparam realtime SETTLE = 0.5;
    localparam realtime SKEW = 0.001;
    localparam realtime TIME_LIMIT = 4.0e5 * PERIOD;
    localparam int VIEWS = 2;
    localparam int LISTED_LIMIT = 1000;
    localparam int SEED_COUNT = 12;
    int seeds [SEED_COUNT] = '{11, 23, 37, 41, 59, 67, 73, 89, 97, 101, 113, 127};

    logic       clk = 1'b0;
    logic       ready;
    logic       stim;
    logic       test;
    logic [9:0] tc;

    always #(PERIOD / 2) clk = !clk;

    // views under test
    logic [2:0] out [VIEWS];
    string      view_name [VIEWS] = '{"rtl", "gates"};

    pg_logic rtl (.clk, .ready, .stim, .test, .tc,
                  .pulse(out[0][2]), .bal_en(out[0][1]), .balance(out[0][0]));
    pg_logic_gates gates (.clk, .ready, .stim, .test, .tc,
                          .pulse(out[1][2]), .bal_en(out[1][1]), .balance(out[1][0]));

    // reference models
    // A STIM edge exactly on a rising clock edge can be taken at that edge or the next. Each view therefore has two
    // models, one that sees STIM a picosecond late and one that sees it a picosecond early. When their outputs part,
    // the view is compared with the one it follows, and the other takes over its state. The two agree on every STIM
    // edge that is more than a picosecond from a rising edge. A third model steers the stimulus.
    logic       stim_late, clk_late, ready_late, test_late;
    logic [9:0] tc_late;
    logic [2:0] expect_guide;

    assign #SKEW stim_late = stim;
    assign #SKEW clk_late = clk;
    assign #SKEW ready_late = ready;
    assign #SKEW test_late = test;
    assign #SKEW tc_late = tc;

    pg_logic_model model (.clk, .ready, .stim(stim_late), .test, .tc,
                          .pulse(expect_guide[2]), .bal_en(expect_guide[1]), .balance(expect_guide[0]),
                          .released());

    // counts
    int  checks = 0;
    int  failures = 0;
    int  unknown_outputs = 0;
    int  listed = 0;
    int  view_checks [VIEWS] = '{0, 0};
    int  view_failures [VIEWS] = '{0, 0};
    int  view_unknown [VIEWS] = '{0, 0};
    int  pulses [VIEWS] = '{0, 0};
    int  balance_edges [VIEWS] = '{0, 0};
    int  balance_phases [VIEWS] = '{0, 0};
    int  overlap [VIEWS] = '{0, 0};
    int  tie_samples = 0;
    int  model_pulses = 0;
    int  model_phases = 0;
    int  resets = 0;
    bit  model_valid = 1'b0;
    string where = "power-up";

    realtime last_rise = -1.0;
    realtime last_fall = -1.0;
    realtime last_ready_fall = -1.0;
    realtime last_test_change = -1.0;
    realtime last_stim_rise = -1.0;
    realtime last_tie = -1.0;
    realtime tie_served = -1.0;

    string output_name [3] = '{"balance", "bal_en", "pulse"};

    // $isunknown is not used because Icarus 13 returns 1 for known values
    function automatic bit unknown(input logic [12:0] value);
        return (^value) === 1'bx;
    endfunction

    function automatic bit inputs_known();
        return !unknown({ready, stim, test, tc});
    endfunction

    task automatic fail(input int view, input string text);
        failures = failures + 1;
        view_failures[view] = view_failures[view] + 1;
        if (listed < LISTED_LIMIT)
            $display("FAIL %s at %.4f us (%s): %s", view_name[view], $realtime / US, where, text);
        listed = listed + 1;
    endtask

    always @(posedge expect_guide[2]) model_pulses = model_pulses + 1;
    always @(posedge expect_guide[1]) model_phases = model_phases + 1;

    always @(negedge ready) begin
        resets = resets + 1;
        model_valid = 1'b1;
        last_ready_fall = $realtime;
    end

    always @(posedge clk) begin
        if ($realtime == last_stim_rise) last_tie = $realtime;
        last_rise = $realtime;
    end

    always @(posedge stim) begin
        if ($realtime == last_rise) last_tie = $realtime;
        last_stim_rise = $realtime;
    end

    always @(negedge clk) last_fall = $realtime;
    always @(test) last_test_change = $realtime;

    for (genvar view = 0; view < VIEWS; view++) begin : check
        logic [2:0] expect_late, expect_early;
        logic       released_late, released_early;

        pg_logic_model late (.clk, .ready, .stim(stim_late), .test, .tc,
                             .pulse(expect_late[2]), .bal_en(expect_late[1]), .balance(expect_late[0]),
                             .released(released_late));
        pg_logic_model early (.clk(clk_late), .ready(ready_late), .stim, .test(test_late), .tc(tc_late),
                              .pulse(expect_early[2]), .bal_en(expect_early[1]), .balance(expect_early[0]),
                              .released(released_early));

        // compare every output with the model that the view follows
        task automatic sample();
            logic [2:0] expected;
            if (!model_valid || !inputs_known()) return;
            expected = expect_late;
            if (expect_late !== expect_early) begin
                tie_samples = tie_samples + 1;
                if (out[view] === expect_early) begin
                    expected = expect_early;
                    late.load(early.snapshot());
                end else begin
                    early.load(late.snapshot());
                end
            end
            for (int bit_index = 0; bit_index < 3; bit_index++) begin
                checks = checks + 1;
                view_checks[view] = view_checks[view] + 1;
                if (released_late && unknown(out[view][bit_index])) begin
                    unknown_outputs = unknown_outputs + 1;
                    view_unknown[view] = view_unknown[view] + 1;
                end
                if (out[view][bit_index] !== expected[bit_index])
                    fail(view, $sformatf("%s is %b, model %b", output_name[bit_index], out[view][bit_index],
                                         expected[bit_index]));
            end
        endtask

        always @(clk) begin
            #(SETTLE);
            sample();
        end

        always @(ready or test) begin
            #(SETTLE);
            sample();
        end

        // outputs change only at a rising edge, at reset, or with the TEST mux
        always @(out[view][2] or out[view][1]) if (model_valid && inputs_known()) begin
            checks = checks + 1;
            view_checks[view] = view_checks[view] + 1;
            if ($realtime != last_rise && $realtime != last_ready_fall)
                fail(view, "pulse or bal_en changed away from a rising edge and a reset");
            if (out[view][2] === 1'b1 && out[view][1] === 1'b1) overlap[view] = overlap[view] + 1;
        end

        always @(out[view][0]) if (model_valid && inputs_known()) begin
            checks = checks + 1;
            view_checks[view] = view_checks[view] + 1;
            if ($realtime != last_rise && $realtime != last_fall && $realtime != last_ready_fall
                    && $realtime != last_test_change)
                fail(view, "balance changed away from a clock edge, a reset and a TEST change");
        end

        always @(posedge out[view][2]) pulses[view] = pulses[view] + 1;
        always @(posedge out[view][1]) balance_phases[view] = balance_phases[view] + 1;
        always @(negedge clk) if (out[view][1] === 1'b1) balance_edges[view] = balance_edges[view] + 1;
    end

    // named checks on both views
    localparam int PULSES = 0, BALANCE_PERIODS = 1, BALANCE_PHASES = 2;

    function automatic int count_of(input int kind, input int view);
        case (kind)
            PULSES:          return pulses[view];
            BALANCE_PERIODS: return balance_edges[view];
            default:         return balance_phases[view];
        endcase
    endfunction

    task automatic expect_count(input string name, input int kind, input int want);
        string what;
        int    count;
        case (kind)
            PULSES:          what = "pulses";
            BALANCE_PERIODS: what = "balance periods";
            default:         what = "balance phases";
        endcase
        for (int view = 0; view < VIEWS; view++) begin
            count = count_of(kind, view);
            checks = checks + 1;
            view_checks[view] = view_checks[view] + 1;
            if (count != want)
                fail(view, $sformatf("%s: %0d %s, expected %0d", name, count, what, want));
            else
                $display("pass %s %s: %0d %s", view_name[view], name, count, what);
        end
    endtask

    task automatic expect_pulses(input string name, input int want);
        expect_count(name, PULSES, want);
        pulses = '{0, 0};
    endtask

    task automatic clear_counts();
        pulses = '{0, 0};
        balance_edges = '{0, 0};
        balance_phases = '{0, 0};
    endtask

    task automatic periods(input real count);
        #(count * PERIOD);
    endtask

    task automatic request(input realtime width);
        stim = 1'b1;
        #(width);
        stim = 1'b0;
    endtask

    // change READY or TEST a little after the next clock edge, away from every edge and sampling point
    task automatic set_ready(input logic value);
        @(clk);
        #(137);
        ready = value;
    endtask

    task automatic set_test(input logic value);
        @(clk);
        #(137);
        test = value;
    endtask

    task automatic power_up();
        set_ready(1'b0);
        periods(2.3);
        set_ready(1'b1);
        periods(12);
        clear_counts();
    endtask

    // time to the next rising edge plus an offset in ns
    task automatic to_rising_edge(input int edges, input realtime offset);
        for (int edge_index = 0; edge_index < edges; edge_index++) @(posedge clk);
        if (offset < 0) begin
            #(PERIOD + offset);
        end else begin
            #(offset);
        end
    endtask

    // wait for a model event, a bounded number of edges
    task automatic wait_for(input int kind, input int edges_limit);
        for (int edge_index = 0; edge_index < edges_limit; edge_index++) begin
            case (kind)
                0: if (expect_guide[2] === 1'b1) return;
                1: if (expect_guide[1] === 1'b1) return;
                2: if (model.accepted) return;
                3: if (model.interval_over) return;
            endcase
            @(posedge clk);
            #(SETTLE);
        end
    endtask

    // reset test from power-up with unknown inputs
    task automatic reset_test();
        int unknown_before;
        ready = 1'bx;
        stim = 1'bx;
        test = 1'bx;
        tc = 10'bx;
        periods(1.3);
        ready = 1'b0;
        periods(2.1);

        where = "reset test";
        stim = 1'b0;
        test = 1'b0;
        tc = 10'd8;
        ready = 1'b1;
        @(posedge clk);
        @(negedge clk);
        #(SETTLE);
        unknown_before = unknown_outputs;
        for (int view = 0; view < VIEWS; view++)
            for (int bit_index = 0; bit_index < 3; bit_index++) begin
                checks = checks + 1;
                view_checks[view] = view_checks[view] + 1;
                if (unknown(out[view][bit_index])) begin
                    unknown_outputs = unknown_outputs + 1;
                    view_unknown[view] = view_unknown[view] + 1;
                    fail(view, $sformatf("%s unknown two edges after READY", output_name[bit_index]));
                end
            end
        $display("reset test: %0d unknown output bits two edges after READY", unknown_outputs - unknown_before);
        periods(12);
        clear_counts();
    endtask

    task automatic directed();
        where = "directed";
        #(1234);

        // request once the interval has passed
        request(100 * US);
        periods(4);
        expect_pulses("first request", 1);

        // early request inside the interval, never queued
        periods(2);
        request(100 * US);
        periods(20);
        expect_pulses("early request dropped", 0);

        // wide request held for 3 ms and across the pulse
        request(3000 * US);
        periods(20);
        expect_pulses("wide request", 1);

        // request held high across the whole interval
        stim = 1'b1;
        periods(30);
        stim = 1'b0;
        periods(2);
        expect_pulses("request held across pulse and interval", 1);

        // second edge at each quarter period around acceptance, then a long wait
        for (int offset = 1; offset <= 16; offset++) begin
            periods(12);
            clear_counts();
            request(100 * US);
            periods(offset * 0.25);
            request(50 * US);
            periods(1100);
            expect_pulses($sformatf("second edge %0d quarter periods after a request", offset), 1);
        end

        // request held across a reset
        stim = 1'b1;
        set_ready(1'b0);
        periods(1.2);
        set_ready(1'b1);
        periods(6);
        expect_pulses("request held across reset", 0);
        stim = 1'b0;
        periods(6);
        clear_counts();

        // rejected request that falls after the interval flag sets
        request(100 * US);
        periods(4);
        clear_counts();
        periods(3);
        stim = 1'b1;
        periods(8);
        stim = 1'b0;
        periods(6);
        expect_pulses("rejected request falling after the flag", 0);

        // request at a clock edge
        @(posedge clk);
        request(100 * US);
        periods(5);
        expect_pulses("request at a clock edge", 1);

        // request a nanosecond either side of a rising edge
        periods(12);
        clear_counts();
        to_rising_edge(1, -1.0);
        request(100 * US);
        periods(12);
        to_rising_edge(1, 1.0);
        request(100 * US);
        periods(12);
        expect_pulses("requests a nanosecond either side of a rising edge", 2);

        // request a nanosecond either side of the edge that ends the interval
        request(100 * US);
        wait_for(0, 10);
        to_rising_edge(7, -1.0);
        request(100 * US);
        periods(12);
        expect_pulses("request a nanosecond before the interval ends", 1);
        request(100 * US);
        wait_for(0, 10);
        to_rising_edge(8, 1.0);
        request(100 * US);
        periods(12);
        expect_pulses("request a nanosecond after the interval ends", 2);

        // balance after a pulse, after a reset and while idle
        periods(90);
        clear_counts();
        request(100 * US);
        periods(100);
        expect_count("balance after a pulse", BALANCE_PERIODS, 80);
        clear_counts();
        set_ready(1'b0);
        periods(0.6);
        set_ready(1'b1);
        periods(100);
        expect_count("balance after a reset", BALANCE_PERIODS, 80);
        clear_counts();
        periods(2100);
        expect_count("idle balance within 2200 periods of reset", BALANCE_PHASES, 2);
        expect_count("idle balance within 2200 periods of reset", BALANCE_PERIODS, 160);

        // reset during a pulse and during balance
        clear_counts();
        request(100 * US);
        wait_for(0, 10);
        set_ready(1'b0);
        periods(0.2);
        set_ready(1'b1);
        periods(100);
        expect_count("reset during a pulse", PULSES, 1);
        expect_count("reset during a pulse", BALANCE_PERIODS, 80);
        periods(12);
        clear_counts();
        request(100 * US);
        wait_for(1, 10);
        periods(40);
        set_ready(1'b0);
        periods(3);
        set_ready(1'b1);
        periods(100);

        // READY falls after the 41st falling edge of the first phase, and a full phase follows
        expect_count("reset during balance", BALANCE_PERIODS, 41 + 80);
        clear_counts();

        // terminal counts 1 and 2, with requests through the pulse and gap
        for (int count = 1; count <= 2; count++) begin
            tc = 10'(count);
            power_up();
            for (int step = 0; step < 16; step++) begin
                request(20 * US);
                periods(0.25);
            end
            periods(200);
        end

        // terminal count 1023, and 0 read as 1023
        tc = 10'd1023;
        power_up();
        periods(1020);
        request(100 * US);
        wait_for(0, 10);
        to_rising_edge(1022, -1.0);
        request(100 * US);
        periods(10);
        expect_pulses("terminal count 1023, request a nanosecond early", 1);
        to_rising_edge(1, 1.0);
        request(100 * US);
        periods(10);
        expect_pulses("terminal count 1023, request after the interval", 1);

        tc = 10'd0;
        power_up();
        periods(900);
        request(100 * US);
        periods(5);
        expect_pulses("terminal count 0 before 1023 periods", 0);
        periods(130);
        request(100 * US);
        periods(5);
        expect_pulses("terminal count 0 after 1023 periods", 1);

        // test mode routes the clock to the pin and leaves the balance enable alone
        tc = 10'd8;
        power_up();
        periods(90);
        clear_counts();
        set_test(1'b1);
        request(100 * US);
        periods(100);
        set_test(1'b0);
        expect_count("test mode", PULSES, 1);
        expect_count("test mode", BALANCE_PERIODS, 80);
        set_test(1'b1);
        @(negedge clk);
        #(1.0);
        for (int view = 0; view < VIEWS; view++) begin
            checks = checks + 1;
            view_checks[view] = view_checks[view] + 1;
            if (out[view][0] !== clk) fail(view, "test mode: balance does not follow the clock");
        end
        set_test(1'b0);
        clear_counts();
    endtask

    // random sequences from fixed seeds
    integer seed;

    function automatic int pick(input int low, input int high);
        int span = high - low + 1;
        int value = $random(seed);
        if (value < 0) value = -value;
        return low + value % span;
    endfunction

    function automatic int pick_terminal_count();
        case (pick(0, 11))
            0: return 0;
            1: return 1;
            2: return 2;
            3: return 1023;
            4: return 3;
            5: return 81;
            6: return 82;
            7: return 83;
            8: return pick(1, 1023);
            default: return pick(3, 40);
        endcase
    endfunction

    // go a random time past the next clock edge, at least 1 ns from both edges
    task automatic off_edge();
        @(clk);
        #(pick(1, HALF_NS - 1));
    endtask

    task automatic random_reset();
        ready = 1'b0;
        if (pick(0, 3) == 0) #(pick(1, 1000));
        else periods(0.001 * pick(1, 3000));
        if (pick(0, 1) == 1) tc = 10'(pick_terminal_count());
        off_edge();
        ready = 1'b1;
    endtask

    task automatic random_sequence(input int sequence_seed, input int events);
        int terminal;
        seed = sequence_seed;
        where = $sformatf("seed %0d", sequence_seed);
        off_edge();
        ready = 1'b0;
        tc = 10'(pick_terminal_count());
        periods(1.5);
        off_edge();
        ready = 1'b1;

        for (int event_index = 0; event_index < events; event_index++) begin
            terminal = (tc == 10'd0) ? 1023 : int'(tc);

            // keep STIM low for a while between events, because a low time of zero is no edge to the models
            #(pick(1, 1000));

            // let a STIM edge on a clock edge show its outcome before the next edge, because the two models of a
            // view cover one such edge at a time
            if (last_tie > tie_served) begin
                periods(6);
                tie_served = last_tie;
            end
            case (pick(0, 19))
                // request after a random wait
                0, 1, 2, 3, 4: begin
                    periods(0.5 * pick(0, 2 * terminal + 8));
                    #(pick(1, HALF_NS));
                    request(pick(1, 3 * PERIOD_NS));
                end
                // request near or on a rising edge
                5, 6: begin
                    to_rising_edge(pick(1, terminal + 4), pick(-3, 3));
                    request(pick(1, PERIOD_NS));
                end
                // request near the end of the interval that the last acceptance starts
                7, 8: begin
                    request(pick(1, PERIOD_NS));
                    wait_for(2, 8);
                    if (model.accepted) begin
                        if (pick(0, 1) == 0) to_rising_edge(terminal, -pick(1, 3));
                        else to_rising_edge(terminal + 1, pick(0, 3));
                        request(pick(1, 2 * PERIOD_NS));
                    end
                end
                // a burst of short requests
                9: begin
                    for (int step = pick(2, 12); step > 0; step--) begin
                        request(pick(1, PERIOD_NS / 4));
                        #(pick(1, PERIOD_NS));
                    end
                end
                // request held for many periods
                10: begin
                    stim = 1'b1;
                    periods(pick(1, terminal + 10));
                    #(pick(1, HALF_NS));
                    stim = 1'b0;
                end
                // reset while idle, during a pulse, during balance or between acceptance and the pulse
                11, 12: begin
                    case (pick(0, 3))
                        0: ;
                        1: begin
                            request(pick(1, PERIOD_NS));
                            wait_for(0, terminal + 8);
                        end
                        2: begin
                            request(pick(1, PERIOD_NS));
                            wait_for(1, terminal + 8);
                            periods(pick(0, 79));
                        end
                        3: begin
                            request(pick(1, PERIOD_NS));
                            wait_for(2, terminal + 8);
                        end
                    endcase
                    off_edge();
                    random_reset();
                end
                // reset again while the release is pending
                13: begin
                    off_edge();
                    random_reset();
                    @(negedge clk);
                    off_edge();
                    random_reset();
                end
                // TEST toggles
                14, 15: begin
                    off_edge();
                    test = !test;
                end
                // a long idle time for the idle balance
                16: periods(pick(1030, 2100));
                // request with STIM rising on a clock edge
                17: begin
                    @(posedge clk);
                    request(pick(1, PERIOD_NS));
                end
                // request once the interval is over
                18, 19: begin
                    wait_for(3, terminal + 8);
                    periods(0.5 * pick(0, 6));
                    #(pick(1, HALF_NS));
                    request(pick(1, 3 * PERIOD_NS));
                end
            endcase
        end
        stim = 1'b0;
        off_edge();
        test = 1'b0;
        periods(2100);
        $display("logic bench: seed %0d ends with TC %0d, %0d pulses, %0d balance phases and %0d resets so far",
                 sequence_seed, tc, model_pulses, model_phases, resets);
    endtask

    // time-out
    initial begin
        #(TIME_LIMIT);
        $display("logic bench: time-out at %.0f periods", TIME_LIMIT / PERIOD);
        $fatal(1);
    end

    initial begin
        $display("logic bench: reset test");
        reset_test();

        $display("logic bench: directed cases");
        directed();

        for (int index = 0; index < SEED_COUNT; index++) begin
            $display("logic bench: random sequence, seed %0d", seeds[index]);
            random_sequence(seeds[index], 80);
        end

        // no overlap in either view
        for (int view = 0; view < VIEWS; view++) begin
            checks = checks + 1;
            view_checks[view] = view_checks[view] + 1;
            if (overlap[view] != 0)
                fail(view, $sformatf("pulse and bal_en high together %0d times", overlap[view]));
        end

        if (listed > LISTED_LIMIT)
            $display("logic bench: %0d more failing checks are counted but not listed", listed - LISTED_LIMIT);
        for (int view = 0; view < VIEWS; view++)
            $display("logic bench: %s view, %0d checks, %0d failures, %0d unknown output bits", view_name[view],
                     view_checks[view], view_failures[view], view_unknown[view]);
        $display("logic bench: %.0f periods simulated, %0d pulses, %0d balance phases, %0d resets in the model",
                 $realtime / PERIOD, model_pulses, model_phases, resets);
        $display("logic bench: %0d samples where a STIM edge on a clock edge parted the two models of a view", tie_samples);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
