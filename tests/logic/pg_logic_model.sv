// PaceGuard logic reference model

module pg_logic_model (
    input  logic       clk,
    input  logic       ready,
    input  logic       stim,
    input  logic       test,
    input  logic [9:0] tc,
    output logic       pulse,
    output logic       bal_en,
    output logic       balance,
    output logic       released
);

    // Times are counted in clock edges of either polarity from the start of the interval, which is the rising edge
    // that starts a pulse or the falling edge that releases reset. A rule "at least N periods after the start" then
    // holds from the first rising edge with at least 2N edges counted.
    localparam int BALANCE_START = 2;
    localparam int BALANCE_PERIODS = 80;
    localparam int REPEAT_PERIODS = 1024;
    localparam int SYNC_EDGES = 3;

    int edges_high = 0;
    int halves = 0;
    int request_edges = 0;
    bit interval_over = 1'b0;
    bit requested = 1'b0;
    bit accepted = 1'b0;
    bit hold_off = 1'b1;

    initial begin
        pulse = 1'b0;
        bal_en = 1'b0;
        released = 1'b0;
    end

    function automatic int terminal_count();
        return (tc == 10'd0) ? 1023 : int'(tc);
    endfunction

    function automatic bit balance_due(input int count);
        int place = count % (2 * REPEAT_PERIODS);
        return place >= 2 * BALANCE_START && place < 2 * (BALANCE_START + BALANCE_PERIODS);
    endfunction

    // clear everything while READY is low
    always @(negedge ready) begin
        released = 1'b0;
        edges_high = 0;
        pulse = 1'b0;
        bal_en = 1'b0;
        requested = 1'b0;
        accepted = 1'b0;
        interval_over = 1'b0;
        hold_off = 1'b1;
    end

    // release two falling edges after READY rises
    always @(negedge clk) begin
        if (ready !== 1'b1) begin
            edges_high = 0;
        end else if (!released) begin
            edges_high = edges_high + 1;
            if (edges_high == 2) begin
                released = 1'b1;
                halves = 0;
            end
        end else begin
            halves = halves + 1;
        end
    end

    // sequence on the rising edge
    always @(posedge clk) if (released) begin
        halves = halves + 1;
        if (requested)
            request_edges = request_edges + 1;

        if (accepted) begin
            accepted = 1'b0;
            halves = 0;
            pulse = 1'b1;
        end else if (requested && request_edges >= SYNC_EDGES && interval_over) begin
            requested = 1'b0;
            accepted = 1'b1;
            interval_over = 1'b0;
            hold_off = 1'b1;
            pulse = 1'b0;
            bal_en = 1'b0;
        end else begin
            if (halves >= 2) pulse = 1'b0;
            if (halves >= 2 * terminal_count()) interval_over = 1'b1;
            if (halves >= 2 * BALANCE_START) hold_off = 1'b0;
            bal_en = balance_due(halves);
        end
    end

    // take a request on each STIM rising edge once the interval is over
    // A STIM edge from acceptance until the balance phase starts is dropped, because the request and its hold latch
    // are held cleared through the pulse and its gap. Only a terminal count of 1 lets the interval end before that.
    always @(posedge stim)
        if (released && !hold_off && interval_over && !requested) begin
            requested = 1'b1;
            request_edges = 0;
        end

    assign balance = test ? clk : bal_en;

    // state, for a bench that runs two models and keeps the one the design follows
    function automatic logic [102:0] snapshot();
        return {edges_high, halves, request_edges, interval_over, requested, accepted, hold_off, pulse, bal_en,
                released};
    endfunction

    task automatic load(input logic [102:0] state);
        {edges_high, halves, request_edges, interval_over, requested, accepted, hold_off, pulse, bal_en,
         released} = state;
    endtask

endmodule
