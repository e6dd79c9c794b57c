// PaceGuard logic request cases
`timescale 1us / 1ns

module pg_logic_tb;

    localparam real PERIOD = 500.0;

    logic       clk = 1'b0;
    logic       ready = 1'b0;
    logic       stim = 1'b0;
    logic       test = 1'b0;
    logic [9:0] tc = 10'd8;
    logic       pulse, bal_en, balance;

    integer pulses = 0;
    integer failures = 0;
    integer checks = 0;
    integer overlap = 0;

    pg_logic dut (.clk, .ready, .stim, .test, .tc, .pulse, .bal_en, .balance);

    always #(PERIOD / 2) clk = !clk;

    always @(posedge pulse) pulses = pulses + 1;
    always @(pulse or bal_en) if (pulse && bal_en) overlap = overlap + 1;

    task automatic expect_pulses(input string name, input integer want);
        checks = checks + 1;
        if (pulses !== want) begin
            failures = failures + 1;
            $display("FAIL %s: %0d pulses, expected %0d", name, pulses, want);
        end else begin
            $display("pass %s: %0d pulses", name, pulses);
        end
        pulses = 0;
    endtask

    task automatic periods(input real count);
        #(count * PERIOD);
    endtask

    task automatic request(input real width);
        stim = 1'b1;
        #(width);
        stim = 1'b0;
    endtask

    task automatic power_up();
        ready = 1'b0;
        periods(2.3);
        ready = 1'b1;
        periods(12);
        pulses = 0;
    endtask

    initial begin
        // request once the interval has passed
        power_up();
        request(100);
        periods(4);
        expect_pulses("first request", 1);

        // early request inside the interval, never queued
        periods(2);
        request(100);
        periods(20);
        expect_pulses("early request dropped", 0);

        // wide request held for 3 ms and across the pulse
        request(3000);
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
            pulses = 0;
            request(100);
            periods(offset * 0.25);
            request(50);
            periods(1100);
            expect_pulses($sformatf("second edge %0d quarter periods after a request", offset), 1);
        end

        // request held across a reset
        stim = 1'b1;
        ready = 1'b0;
        periods(1.2);
        ready = 1'b1;
        periods(6);
        expect_pulses("request held across reset", 0);
        stim = 1'b0;
        periods(6);
        pulses = 0;

        // rejected request that falls after the interval flag sets
        request(100);
        periods(4);
        pulses = 0;
        periods(3);
        stim = 1'b1;
        periods(8);
        stim = 1'b0;
        periods(6);
        expect_pulses("rejected request falling after the flag", 0);

        // request at a clock edge
        @(posedge clk);
        request(100);
        periods(5);
        expect_pulses("request at a clock edge", 1);

        // terminal count 0 reads as 1023
        tc = 10'd0;
        power_up();
        periods(900);
        request(100);
        periods(5);
        expect_pulses("terminal count 0 before 1023 periods", 0);
        periods(130);
        request(100);
        periods(5);
        expect_pulses("terminal count 0 after 1023 periods", 1);

        // test mode routes the clock to the pin
        test = 1'b1;
        @(negedge clk);
        #1;
        checks = checks + 1;
        if (balance !== clk) begin
            failures = failures + 1;
            $display("FAIL test mode: balance does not follow the clock");
        end
        test = 1'b0;

        checks = checks + 1;
        if (overlap != 0) begin
            failures = failures + 1;
            $display("FAIL overlap: pulse and balance enable high together %0d times", overlap);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
