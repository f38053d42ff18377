// ==============================================================================
// tb_core_stage.v : NCL wave testbench of the core block netlist
// ==============================================================================

`timescale 1ns / 1ps

module tb_core_stage;
    parameter SEED        = 1;
    parameter WAVES       = 256;      // DATA waves, each followed by a NULL wave
    parameter BOUND       = 100.0;    // ns from one output wave to the next
    parameter ARRIVAL     = 1.0;      // ns, longest wait of the producer after ko
    parameter GAP         = 0.5;      // ns, longest gap between two input rails
    parameter RESPONSE    = 2.0;      // ns, longest wait of a consumer
    parameter LAG         = 8.0;      // ns, added wait of the consumer that moves last
    parameter SHOWN       = 20;       // errors printed in full

    localparam NEXT = 12;

    reg  [3:0]      a_t, a_f;
    reg  [NEXT-1:0] ki;
    wire [3:0]      y_t, y_f;
    wire            ko, hi, lo;

    core_stage dut (
        .a0_t(a_t[0]), .a0_f(a_f[0]), .a1_t(a_t[1]), .a1_f(a_f[1]),
        .a2_t(a_t[2]), .a2_f(a_f[2]), .a3_t(a_t[3]), .a3_f(a_f[3]),
        .ki0(ki[0]), .ki1(ki[1]), .ki2(ki[2]),   .ki3(ki[3]),   .ki4(ki[4]),   .ki5(ki[5]),
        .ki6(ki[6]), .ki7(ki[7]), .ki8(ki[8]),   .ki9(ki[9]),   .ki10(ki[10]), .ki11(ki[11]),
        .y0_t(y_t[0]), .y0_f(y_f[0]), .y1_t(y_t[1]), .y1_f(y_f[1]),
        .y2_t(y_t[2]), .y2_f(y_f[2]), .y3_t(y_t[3]), .y3_f(y_f[3]),
        .ko(ko), .hi(hi), .lo(lo));

    // ------------------------------------------------------------------------
    // shared state
    // ------------------------------------------------------------------------

    reg             started, in_data;
    reg  [3:0]      value;
    reg  [15:0]     values_seen;
    reg  [NEXT-1:0] raised_last, lowered_last;
    reg  [7:0]      last_rails;
    reg             out_data;
    integer         presented, nulled, data_waves, null_waves, errors, hangs;
    integer         raised_by, lowered_by, laggard_data, laggard_null;
    realtime        last_wave, longest, last_request, reply;
    event           progress;
    reg  [8*96:1]   text;

    wire [7:0] in_rails  = {a_t, a_f};
    wire [7:0] out_rails = {y_t, y_f};
    wire [7:0] code      = {value, ~value};
    wire data_complete   = &(y_t ^ y_f);
    wire null_complete   = ~|out_rails;

    task fail(input [8*96:1] message);
        begin
            errors = errors + 1;
            if (errors <= SHOWN)
                $display("error at %.3f ns in wave %0d: %0s", $realtime, presented, message);
        end
    endtask

    function integer ones(input [15:0] bits);
        integer at;
        begin
            ones = 0;
            for (at = 0; at < 16; at = at + 1)
                ones = ones + bits[at];
        end
    endfunction

    task report;
        begin
            $display("seed %0d", SEED);
            $display("data_waves %0d", data_waves);
            $display("null_waves %0d", null_waves);
            $display("errors %0d", errors);
            $display("hangs %0d", hangs);
            $display("values %0d", ones(values_seen));
            $display("raised_last %0d", ones(raised_last));
            $display("lowered_last %0d", ones(lowered_last));
            $display("longest_wave_ps %0d", $rtoi(longest * 1000.0 + 0.5));
            $display("reply_ps %0d", $rtoi(reply * 1000.0 + 0.5));
        end
    endtask

    // ------------------------------------------------------------------------
    // producer
    // ------------------------------------------------------------------------

    integer producer_seed;
    integer order [0:3];

    function real pause(input real longest_ns);
        pause = ($unsigned($random(producer_seed)) % ($rtoi(longest_ns * 1000.0) + 1)) / 1000.0;
    endfunction

    task shuffle;
        integer at, pick, kept;
        begin
            for (at = 0; at < 4; at = at + 1)
                order[at] = at;
            for (at = 3; at > 0; at = at - 1) begin
                pick = $unsigned($random(producer_seed)) % (at + 1);
                kept = order[at];
                order[at] = order[pick];
                order[pick] = kept;
            end
        end
    endtask

    // The C-elements start unknown. Every rail and request is driven low
    // first, which resets them all, as the NULL reset of a pipeline does.
    initial begin : producer
        integer at, bit_at;

        producer_seed = SEED;
        started = 0;
        in_data = 0;
        presented = 0;
        nulled = 0;
        data_waves = 0;
        null_waves = 0;
        errors = 0;
        hangs = 0;
        values_seen = 0;
        raised_last = 0;
        lowered_last = 0;
        out_data = 1;
        longest = 0;
        value = 0;
        raised_by = 0;
        lowered_by = 0;
        laggard_data = 0;
        laggard_null = 0;
        reply = 0;

        #1 a_t = 0; a_f = 0; ki = 0;
        #20;
        if (out_rails !== 8'b0 || ko !== 1'b0 || hi !== 1'b1 || lo !== 1'b0)
            fail("the stage does not come out of reset as NULL with ko low, hi high and lo low");
        last_rails = out_rails;
        last_wave = $realtime;
        started = 1;

        forever begin
            wait (ko === 1'b1);
            #(pause(ARRIVAL));
            value = $random(producer_seed);
            laggard_data = $unsigned($random(producer_seed)) % NEXT;
            values_seen[value] = 1'b1;
            presented = presented + 1;
            in_data = 1;
            shuffle;
            for (at = 0; at < 4; at = at + 1) begin
                #(pause(GAP));
                bit_at = order[at];
                if (value[bit_at])
                    a_t[bit_at] = 1'b1;
                else
                    a_f[bit_at] = 1'b1;
            end

            wait (ko === 1'b0);
            #(pause(ARRIVAL));
            laggard_null = $unsigned($random(producer_seed)) % NEXT;
            nulled = nulled + 1;
            in_data = 0;
            shuffle;
            for (at = 0; at < 4; at = at + 1) begin
                #(pause(GAP));
                a_t[order[at]] = 1'b0;
                a_f[order[at]] = 1'b0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // consumers, one for each next stage
    // ------------------------------------------------------------------------

    // In every half wave one consumer, drawn by the producer, waits LAG longer
    // than the others. A request left out of the join then shows as an output
    // that moves before its consumer asked, as long as the stage replies to the
    // last request within LAG - RESPONSE (reply_ps).

    genvar next;
    generate
        for (next = 0; next < NEXT; next = next + 1) begin : consumer
            integer seed;

            function real response(input real longest_ns);
                response = ($unsigned($random(seed)) % ($rtoi(longest_ns * 1000.0) + 1)) / 1000.0;
            endfunction

            initial begin
                seed = SEED * 1000 + next + 1;
                wait (started === 1'b1);
                forever begin
                    #(response(RESPONSE) + (laggard_null == next ? LAG : 0.0));
                    ki[next] = 1'b1;
                    raised_by = next;
                    wait (data_complete === 1'b1);
                    #(response(RESPONSE) + (laggard_data == next ? LAG : 0.0));
                    ki[next] = 1'b0;
                    lowered_by = next;
                    wait (null_complete === 1'b1);
                end
            end
        end
    endgenerate

    // ------------------------------------------------------------------------
    // checks of the outputs
    // ------------------------------------------------------------------------

    always @(out_rails) if (started) begin : outputs
        reg [7:0] rises, falls;
        integer at;

        rises = out_rails & ~last_rails;
        falls = last_rails & ~out_rails;
        if ((last_rails == 8'b0 || last_rails == code) && $realtime - last_request > reply)
            reply = $realtime - last_request;

        if (^out_rails === 1'bx)
            fail("an output rail is unknown");
        for (at = 0; at < 4; at = at + 1)
            if (y_t[at] === 1'b1 && y_f[at] === 1'b1) begin
                $sformat(text, "both rails of output bit %0d are high", at);
                fail(text);
            end

        if (rises != 0) begin
            if (!out_data)
                fail("an output rail rose in a NULL wave");
            if (!in_data || presented != data_waves + 1)
                fail("an output rail rose outside its DATA wave");
            if ((rises & ~in_rails) != 0)
                fail("an output rail rose while its input rail is low");
            for (at = 0; at < NEXT; at = at + 1)
                if (ki[at] !== 1'b1) begin
                    $sformat(text, "an output rail rose while ki%0d is low", at);
                    fail(text);
                end
        end
        if (falls != 0) begin
            if (out_data)
                fail("an output rail fell in a DATA wave");
            if (in_data || nulled != null_waves + 1)
                fail("an output rail fell outside its NULL wave");
            if ((falls & in_rails) != 0)
                fail("an output rail fell while its input rail is high");
            for (at = 0; at < NEXT; at = at + 1)
                if (ki[at] !== 1'b0) begin
                    $sformat(text, "an output rail fell while ki%0d is high", at);
                    fail(text);
                end
        end

        if (out_data && data_complete === 1'b1) begin
            if (out_rails !== code) begin
                $sformat(text, "output %b differs from the value %b presented", y_t, value);
                fail(text);
            end
            data_waves = data_waves + 1;
            out_data = 0;
            -> progress;
        end else if (!out_data && null_complete === 1'b1) begin
            null_waves = null_waves + 1;
            out_data = 1;
            -> progress;
        end
        last_rails = out_rails;
    end

    // the consumer that moved last is the one the join waited for
    always @(ko) if (started) begin
        if (ko === 1'b1) begin
            raised_last[raised_by] = 1'b1;
            if (in_rails !== 8'b0)
                fail("ko rose before the input was NULL");
        end else if (ko === 1'b0) begin
            lowered_last[lowered_by] = 1'b1;
            if (!in_data || in_rails !== code)
                fail("ko fell before the input was a complete DATA wave");
        end else
            fail("ko is unknown");
    end

    always @(ki)
        last_request = $realtime;

    always @(hi or lo) if (started)
        fail("hi or lo changed");

    // ------------------------------------------------------------------------
    // end and hang
    // ------------------------------------------------------------------------

    always @(progress) begin
        if ($realtime - last_wave > longest)
            longest = $realtime - last_wave;
        last_wave = $realtime;
        if (data_waves == WAVES && null_waves == WAVES) begin
            report;
            $finish;
        end
    end

    initial begin
        wait (started === 1'b1);
        forever begin
            fork : watch
                begin
                    #(BOUND);
                    hangs = hangs + 1;
                    $display("hang at %.3f ns: no output wave completed within %.3f ns after wave %0d",
                             $realtime, BOUND, data_waves + null_waves);
                    report;
                    $finish;
                end
                @(progress) disable watch;
            join
        end
    end
endmodule
