// PaceGuard interval logic

module pg_logic (
    input  logic       clk,
    input  logic       ready,
    input  logic       stim,
    input  logic       test,
    input  logic [9:0] tc,
    output logic       pulse,
    output logic       bal_en,
    output logic       balance
);

    localparam logic [1:0] IDLE = 2'b00, PULSE = 2'b01, GAP = 2'b11, BALANCE = 2'b10;
    localparam logic [9:0] BALANCE_START = 10'd2;
    localparam logic [9:0] BALANCE_END = 10'd82;
    localparam logic [9:0] COUNT_LAST = 10'd1023;

    logic [1:0] start;
    logic       reset_n;
    logic [9:0] count;
    logic [9:0] limit;
    logic       interval_done;
    logic       go;
    logic [1:0] state;
    logic       clear;
    logic       held;
    logic       request;
    logic [1:0] request_sync;
    logic       accept;

    // hold reset for two clock edges after READY
    // The release is clocked on the falling edge, half a period away from the rising edge that every other register
    // takes, so that no register sees its reset removed during its own clock edge.
    always_ff @(negedge clk or negedge ready)
        if (!ready) start <= 2'b00;
        else        start <= {start[0], 1'b1};

    assign reset_n = start[1];

    // read a terminal count of 0 as 1023
    assign limit = (tc == 10'd0) ? COUNT_LAST : tc;

    // request gating
    // The latch and the request stay cleared from acceptance until the interval flag has fallen and the pulse and
    // its gap are over, so a STIM edge around acceptance is dropped rather than kept for the next interval.
    assign clear = !reset_n || go || state[0];

    always_latch
        if (clear)     held = 1'b0;
        else if (!stim) held = interval_done;

    always_ff @(posedge stim or posedge clear)
        if (clear) request <= 1'b0;
        else       request <= held;

    // synchronise to the oscillator
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) request_sync <= 2'b00;
        else          request_sync <= {request_sync[0], request};

    assign accept = request_sync[1] && interval_done && !go && !state[0];

    // counter, interval flag and sequencer
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            count         <= 10'd0;
            interval_done <= 1'b0;
            go            <= 1'b0;
            state         <= GAP;
        end else if (go) begin
            count         <= 10'd1;
            interval_done <= 1'b0;
            go            <= 1'b0;
            state         <= PULSE;
        end else begin
            count <= count + 10'd1;
            if (count == limit) interval_done <= 1'b1;

            if (accept) begin
                go    <= 1'b1;
                state <= IDLE;
            end else begin
                // Every balance phase runs from count 2 to 82, so it lasts 80 periods after a pulse, after reset
                // and when the count wraps while idle.
                case (state)
                    PULSE:   state <= GAP;
                    BALANCE: if (count == BALANCE_END) state <= IDLE;
                    default: if (count == BALANCE_START) state <= BALANCE;
                endcase
            end
        end

    // decode outputs, one code each
    assign pulse   = (state == PULSE);
    assign bal_en  = (state == BALANCE);
    assign balance = test ? clk : bal_en;

endmodule
