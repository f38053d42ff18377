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
    parameter GUARD       = 0.5;      // ns, least time from a hit edge to a clr edge or read-out
    parameter WIDTH       = 1.0;      // ns, longest hit pulse
    parameter NARROW      = 0.2;      // ns, shortest hit pulse
    parameter CLEAR       = 4.0;      // ns, longest extra time of clr high
    parameter OPEN        = 20.0;     // ns, longest extra time of clr low
    parameter TRACE       = 0;        // 1 prints every hit, clr and read-out event

    localparam NEXT = 12;

    reg  [3:0]      a_t, a_f;
    reg  [NEXT-1:0] ki;
    wire [3:0]      y_t, y_f;
    wire            ko, hi, lo;
    reg  [3:0]      hit;
    reg             clr;
    wire [3:0]      h;

    core_stage dut (
        .a0_t(a_t[0]), .a0_f(a_f[0]), .a1_t(a_t[1]), .a1_f(a_f[1]),
        .a2_t(a_t[2]), .a2_f(a_f[2]), .a3_t(a_t[3]), .a3_f(a_f[3]),
        .ki0(ki[0]), .ki1(ki[1]), .ki2(ki[2]),   .ki3(ki[3]),   .ki4(ki[4]),   .ki5(ki[5]),
        .ki6(ki[6]), .ki7(ki[7]), .ki8(ki[8]),   .ki9(ki[9]),   .ki10(ki[10]), .ki11(ki[11]),
        .y0_t(y_t[0]), .y0_f(y_f[0]), .y1_t(y_t[1]), .y1_f(y_f[1]),
        .y2_t(y_t[2]), .y2_f(y_f[2]), .y3_t(y_t[3]), .y3_f(y_f[3]),
        .ko(ko), .hi(hi), .lo(lo),
        .hit0(hit[0]), .hit1(hit[1]), .hit2(hit[2]), .hit3(hit[3]), .clr(clr),
        .h0(h[0]), .h1(h[1]), .h2(h[2]), .h3(h[3]));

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
    reg  [3:0]      last_hit, last_h, expected, latches_read;
    integer         reads, hits_read, hits_in_clear, hits_at_release, hits_in_data;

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
            $display("reads %0d", reads);
            $display("hits_read %0d", hits_read);
            $display("latches_read %0d", ones(latches_read));
            $display("hits_in_clear %0d", hits_in_clear);
            $display("hits_at_release %0d", hits_at_release);
            $display("hits_in_data %0d", hits_in_data);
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

        reads = 0;
        hits_read = 0;
        latches_read = 0;
        hits_in_clear = 0;
        hits_at_release = 0;
        hits_in_data = 0;
        expected = 0;

        #1 a_t = 0; a_f = 0; ki = 0; hit = 0; clr = 1;
        #20;
        if (out_rails !== 8'b0 || ko !== 1'b0 || hi !== 1'b1 || lo !== 1'b0)
            fail("the stage does not come out of reset as NULL with ko low, hi high and lo low");
        if (h !== 4'b0)
            fail("the hit latches do not come out of reset low");
        last_rails = out_rails;
        last_hit = hit;
        last_h = h;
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
    // pixel hits and their read-out
    // ------------------------------------------------------------------------

    // Each read-out cycle holds clr high for a clear window and low for an
    // open window, and ends with a read of h against the reference. Every hit
    // pulse is planned at the start of the cycle, at least GUARD from any clr
    // edge or read, so that the latches settle before they are compared. A
    // pulse of a bit may fall wholly inside the clear (it must be lost), may
    // rise in the clear and fall in the open window (it must be latched at
    // the release), or may fall in the open window.

    localparam PLANNED  = 3;
    localparam IN_OPEN  = 0;
    localparam IN_CLEAR = 1;
    localparam RELEASED = 2;

    integer  readout_seed;
    real     rise_at [0:4*PLANNED-1];
    real     fall_at [0:4*PLANNED-1];
    integer  kind_at [0:4*PLANNED-1];
    integer  planned [0:3];

    function real span(input real shortest_ns, input real longest_ns);
        span = shortest_ns + ($unsigned($random(readout_seed))
                              % ($rtoi((longest_ns - shortest_ns) * 1000.0) + 1)) / 1000.0;
    endfunction

    function integer draw(input integer choices);
        draw = $unsigned($random(readout_seed)) % choices;
    endfunction

    task add(input integer bit_at, input integer kind, input real rise, input real fall);
        begin
            rise_at[bit_at * PLANNED + planned[bit_at]] = rise;
            fall_at[bit_at * PLANNED + planned[bit_at]] = fall;
            kind_at[bit_at * PLANNED + planned[bit_at]] = kind;
            planned[bit_at] = planned[bit_at] + 1;
        end
    endtask

    task add_pulse(input integer bit_at, input integer kind, input real earliest,
                   input real latest);
        real width, rise;
        begin
            width = span(NARROW, WIDTH);
            rise = span(earliest, latest - width);
            add(bit_at, kind, rise, rise + width);
        end
    endtask

    task plan(input real clear, input real open);
        integer bit_at;
        real half_clear, half_open;
        begin
            half_clear = clear / 2.0;
            half_open = open / 2.0;
            for (bit_at = 0; bit_at < 4; bit_at = bit_at + 1) begin
                planned[bit_at] = 0;

                // first half of the clear window
                if (draw(3) == 0)
                    add_pulse(bit_at, IN_CLEAR, GUARD, half_clear - GUARD);

                // second half of the clear window into the first half of the open one
                if (draw(4) == 0)
                    add(bit_at, RELEASED, span(half_clear + GUARD, clear - GUARD),
                        span(clear + GUARD, clear + half_open - GUARD));
                else if (draw(2) == 0)
                    add_pulse(bit_at, IN_OPEN, clear + GUARD, clear + half_open - GUARD);

                // second half of the open window
                if (draw(2) == 0)
                    add_pulse(bit_at, IN_OPEN, clear + half_open + GUARD, clear + open - GUARD);
            end
        end
    endtask

    task automatic pulses(input integer bit_at);
        integer at;
        real now;
        begin
            now = 0.0;
            for (at = bit_at * PLANNED; at < bit_at * PLANNED + planned[bit_at]; at = at + 1) begin
                #(rise_at[at] - now);
                hit[bit_at] = 1'b1;
                #(fall_at[at] - rise_at[at]);
                hit[bit_at] = 1'b0;
                now = fall_at[at];
                if (kind_at[at] == IN_CLEAR)
                    hits_in_clear = hits_in_clear + 1;
                else if (kind_at[at] == RELEASED)
                    hits_at_release = hits_at_release + 1;
            end
        end
    endtask

    initial begin : readout
        real clear, open;

        readout_seed = SEED * 1000 + 500;
        wait (started === 1'b1);
        forever begin
            clear = 2.0 * (2.0 * GUARD + WIDTH) + span(0.0, CLEAR);
            open = 2.0 * (2.0 * GUARD + WIDTH) + span(0.0, OPEN);
            plan(clear, open);
            clr = 1'b1;
            fork
                pulses(0);
                pulses(1);
                pulses(2);
                pulses(3);
                begin
                    #(clear);
                    if (TRACE)
                        $display("trace %0d cleared %b", $rtoi($realtime * 1000.0 + 0.5), h);
                    if (h !== 4'b0) begin
                        $sformat(text, "latched hits %b are not cleared while clr is high", h);
                        fail(text);
                    end
                    clr = 1'b0;
                    #(open);
                    if (TRACE)
                        $display("trace %0d read %b", $rtoi($realtime * 1000.0 + 0.5), h);
                    reads = reads + 1;
                    if (h !== expected) begin
                        $sformat(text, "read-out %0d: latched hits %b differ from the reference %b",
                                 reads, h, expected);
                        fail(text);
                    end
                    hits_read = hits_read + ones(expected);
                    latches_read = latches_read | expected;
                end
            join
        end
    end

    // reference of the latches, reset dominant
    always @(hit or clr) begin
        if (clr === 1'b1)
            expected = 4'b0;
        else
            expected = expected | hit;
    end

    always @(hit) if (started) begin : hits
        if (TRACE)
            $display("trace %0d hit %b", $rtoi($realtime * 1000.0 + 0.5), hit);
        if (in_data && (hit & ~last_hit) != 0)
            hits_in_data = hits_in_data + ones(hit & ~last_hit);
        last_hit = hit;
    end

    always @(clr) if (started && TRACE)
        $display("trace %0d clr %b", $rtoi($realtime * 1000.0 + 0.5), clr);

    always @(in_data) if (started && TRACE)
        $display("trace %0d data %b", $rtoi($realtime * 1000.0 + 0.5), in_data);

    // a latch rises only while clr is low and falls only while it is high
    always @(h) if (started) begin : latches
        integer at;

        for (at = 0; at < 4; at = at + 1) begin
            if (h[at] === 1'bx || h[at] === 1'bz) begin
                $sformat(text, "latched hit h%0d is unknown", at);
                fail(text);
            end else if (h[at] === 1'b1 && last_h[at] === 1'b0 && clr !== 1'b0) begin
                $sformat(text, "latched hit h%0d rose while clr is high", at);
                fail(text);
            end else if (h[at] === 1'b0 && last_h[at] === 1'b1 && clr !== 1'b1) begin
                $sformat(text, "latched hit h%0d fell while clr is low", at);
                fail(text);
            end
        end
        last_h = h;
    end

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
