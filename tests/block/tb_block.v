// ==============================================================================
// tb_block.v : NCL wave testbench of the core and library blocks
// ==============================================================================

`timescale 1ns / 1ps

module tb_block;
    parameter SEED        = 1;
    parameter WAVES       = 256;      // DATA waves, each followed by a NULL wave
    parameter BOUND       = 100.0;    // ns from one output wave to the next
    parameter ARRIVAL     = 1.0;      // ns, longest wait of the producer after ko
    parameter GAP         = 0.5;      // ns, longest gap between two input rails
    parameter LATE        = 0.0;      // ns, added wait of one input bit in each half wave
    parameter RESPONSE    = 2.0;      // ns, longest wait of a consumer
    parameter LAG         = 8.0;      // ns, added wait of the consumer that moves last
    parameter LAGGARDS    = 12;       // draws of that consumer, the ones past NEXT lag none
    parameter SHOWN       = 20;       // errors printed in full
    parameter GUARD       = 0.5;      // ns, least time from a hit edge to a clr edge or read-out
    parameter WIDTH       = 1.0;      // ns, longest hit pulse
    parameter NARROW      = 0.2;      // ns, shortest hit pulse
    parameter CLEAR       = 4.0;      // ns, longest extra time of clr high
    parameter OPEN        = 20.0;     // ns, longest extra time of clr low
    parameter TRACE       = 0;        // 1 prints every hit, clr and read-out event

`ifdef LIBRARY_BLOCK
    localparam BITS       = 16;
    localparam NEXT       = 4;
    localparam STAGES     = 3;
    localparam LATCHES    = 16;
    localparam COMPLETION = 1;
`else
    localparam BITS       = 4;
    localparam NEXT       = 12;
    localparam STAGES     = 1;
    localparam LATCHES    = 4;
    localparam COMPLETION = 0;
`endif
    localparam RAILS = 2 * BITS;
    localparam SLOTS = WAVES + STAGES + 3;

    reg  [BITS-1:0]    a_t, a_f;
    reg  [NEXT-1:0]    ki;
    wire [BITS-1:0]    y_t, y_f;
    wire               ko, hi, lo;
    reg  [LATCHES-1:0] hit;
    reg                clr, rst;
    wire [LATCHES-1:0] h;

    // ------------------------------------------------------------------------
    // block under test and the nets it is checked at
    // ------------------------------------------------------------------------

    // rails[s] are the outputs of register s, rails[0] the inputs; requested[s]
    // is the request and acknowledged[s] the completion of register s, as the
    // design means them; joined is the join of the requests of the next stages
    wire [RAILS-1:0]  rails [0:STAGES];
    wire [STAGES:1]   requested, acknowledged;
    wire              joined;

`ifdef LIBRARY_BLOCK
    library_block dut (
        .a_t(a_t), .a_f(a_f), .ki(ki), .rst(rst), .hit(hit), .clr(clr),
        .y_t(y_t), .y_f(y_f), .ko(ko), .hi(hi), .lo(lo), .h(h));

    assign rails[1]        = {dut.s1_t, dut.s1_f};
    assign rails[2]        = {dut.s2_t, dut.s2_f};
    assign requested[1]    = dut.ko2;
    assign requested[2]    = dut.ko3;
    assign acknowledged[1] = ko;
    assign acknowledged[2] = dut.ko2;
    assign acknowledged[3] = dut.ko3;
    assign joined          = dut.ki_join;
`else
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

    // the stage has no completion detector, and ko follows the joined request
    assign acknowledged[1] = ko;
    assign joined          = ko;
`endif
    assign rails[0]             = {a_t, a_f};
    assign rails[STAGES]        = {y_t, y_f};
    assign requested[STAGES]    = &ki;

    // ------------------------------------------------------------------------
    // shared state
    // ------------------------------------------------------------------------

    reg                started, in_data, out_data;
    reg  [BITS-1:0]    value;
    reg  [BITS-1:0]    wave_value [1:SLOTS];
    reg  [15:0]        values_seen;
    reg  [BITS-1:0]    late_seen;
    reg  [RAILS-1:0]   rails_used;
    reg  [NEXT-1:0]    raised_last, lowered_last;
    integer            presented, nulled, data_waves, null_waves, ahead, errors, hangs;
    integer            raised_by, lowered_by, laggard_data, laggard_null;
    realtime           last_wave, longest, last_request, reply;
    event              progress;
    reg  [8*128:1]     text;
    reg  [LATCHES-1:0] last_hit, last_h, expected, latches_read;
    integer            reads, hits_read, hits_in_clear, hits_at_release, hits_in_data;

    // held[s] counts the half waves that register s has completed, and begun[s]
    // is set once a rail of the next half wave has moved
    integer            held  [1:STAGES];
    reg                begun [1:STAGES];

    wire [RAILS-1:0] in_rails = {a_t, a_f};
    wire [RAILS-1:0] code     = {value, ~value};

    task fail(input [8*128:1] message);
        begin
            errors = errors + 1;
            if (errors <= SHOWN)
                $display("error at %.3f ns in wave %0d: %0s", $realtime, presented, message);
        end
    endtask

    function integer ones(input [63:0] bits);
        integer at;
        begin
            ones = 0;
            for (at = 0; at < 64; at = at + 1)
                ones = ones + bits[at];
        end
    endfunction

    function complete(input [RAILS-1:0] state);
        complete = &(state[RAILS-1:BITS] ^ state[BITS-1:0]);
    endfunction

    // the half wave that the stage before register s holds or moves to
    function integer upstream(input integer stage);
        if (stage == 1)
            upstream = in_data ? 2 * presented - 1 : 2 * nulled;
        else
            upstream = held[stage - 1] + begun[stage - 1];
    endfunction

    task report;
        begin
            $display("seed %0d", SEED);
            $display("data_waves %0d", data_waves);
            $display("null_waves %0d", null_waves);
            $display("ahead %0d", ahead);
            $display("errors %0d", errors);
            $display("hangs %0d", hangs);
            $display("values %0d", ones(values_seen));
            $display("rails_used %0d", ones(rails_used));
            $display("late_bits %0d", ones(late_seen));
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

    integer producer_seed, late_seed;
    integer order [0:BITS-1];

    function real pause(input real longest_ns);
        pause = ($unsigned($random(producer_seed)) % ($rtoi(longest_ns * 1000.0) + 1)) / 1000.0;
    endfunction

    task shuffle;
        integer at, pick, kept;
        begin
            for (at = 0; at < BITS; at = at + 1)
                order[at] = at;
            for (at = BITS - 1; at > 0; at = at - 1) begin
                pick = $unsigned($random(producer_seed)) % (at + 1);
                kept = order[at];
                order[at] = order[pick];
                order[pick] = kept;
            end
        end
    endtask

    // With LATE above zero, one bit drawn at random moves LATE after all the
    // others, so that a completion that leaves a bit out shows downstream.
    function integer late_bit(input integer unused);
        if (LATE > 0.0)
            late_bit = $unsigned($random(late_seed)) % BITS;
        else
            late_bit = -1;
    endfunction

    // traced where it is set, so that the trace keeps the order in which a hit
    // of the same instant saw it
    task trace_data;
        if (TRACE)
            $display("trace %0d data %b", $rtoi($realtime * 1000.0 + 0.5), in_data);
    endtask

    task set_rail(input integer bit_at);
        if (value[bit_at])
            a_t[bit_at] = 1'b1;
        else
            a_f[bit_at] = 1'b1;
    endtask

    task clear_rail(input integer bit_at);
        begin
            a_t[bit_at] = 1'b0;
            a_f[bit_at] = 1'b0;
        end
    endtask

    // The C-elements start unknown. Every rail and request is driven low
    // first, with rst high where the block has it, which resets them all, as
    // the NULL reset of a pipeline does.
    initial begin : producer
        integer at, stage, late;

        producer_seed = SEED;
        late_seed = SEED * 1000 + 900;
        started = 0;
        in_data = 0;
        out_data = 1;
        presented = 0;
        nulled = 0;
        data_waves = 0;
        null_waves = 0;
        ahead = 0;
        errors = 0;
        hangs = 0;
        values_seen = 0;
        late_seen = 0;
        rails_used = 0;
        raised_last = 0;
        lowered_last = 0;
        longest = 0;
        value = 0;
        raised_by = 0;
        lowered_by = 0;
        laggard_data = 0;
        laggard_null = 0;
        reply = 0;
        for (stage = 1; stage <= STAGES; stage = stage + 1) begin
            held[stage] = 0;
            begun[stage] = 0;
        end

        reads = 0;
        hits_read = 0;
        latches_read = 0;
        hits_in_clear = 0;
        hits_at_release = 0;
        hits_in_data = 0;
        expected = 0;

        #1 a_t = 0; a_f = 0; ki = 0; hit = 0; clr = 1; rst = 1;
        #20;
        for (stage = 1; stage <= STAGES; stage = stage + 1)
            if (rails[stage] !== {RAILS{1'b0}}) begin
                $sformat(text, "register %0d does not come out of reset as NULL", stage);
                fail(text);
            end
        if (ko !== 1'b0 || hi !== 1'b1 || lo !== 1'b0)
            fail("the block does not come out of reset with ko low, hi high and lo low");
        if (h !== {LATCHES{1'b0}})
            fail("the hit latches do not come out of reset low");
        last_hit = hit;
        last_h = h;
        last_wave = $realtime;
        rst = 0;
        started = 1;

        forever begin
            wait (ko === 1'b1);
            #(pause(ARRIVAL));
            value = $random(producer_seed);
            laggard_data = $unsigned($random(producer_seed)) % LAGGARDS;
            values_seen[value % 16] = 1'b1;
            if (presented > data_waves)
                ahead = ahead + 1;
            presented = presented + 1;
            wave_value[presented] = value;
            in_data = 1;
            trace_data;
            shuffle;
            late = late_bit(0);
            for (at = 0; at < BITS; at = at + 1) begin
                #(pause(GAP));
                if (order[at] != late)
                    set_rail(order[at]);
            end
            if (late >= 0) begin
                #(LATE);
                set_rail(late);
                late_seen[late] = 1'b1;
                if (TRACE)
                    $display("trace %0d late %0d", $rtoi($realtime * 1000.0 + 0.5), late);
            end

            wait (ko === 1'b0);
            #(pause(ARRIVAL));
            laggard_null = $unsigned($random(producer_seed)) % LAGGARDS;
            nulled = nulled + 1;
            in_data = 0;
            trace_data;
            shuffle;
            late = late_bit(0);
            for (at = 0; at < BITS; at = at + 1) begin
                #(pause(GAP));
                if (order[at] != late)
                    clear_rail(order[at]);
            end
            if (late >= 0) begin
                #(LATE);
                clear_rail(late);
            end
        end
    end

    // ------------------------------------------------------------------------
    // consumers, one for each next stage
    // ------------------------------------------------------------------------

    // In a half wave one consumer, drawn by the producer, waits LAG longer
    // than the others. A request left out of the join then shows as an output
    // that moves before its consumer asked, as long as the block replies to
    // the last request within LAG - RESPONSE (reply_ps).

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
                    wait (out_data === 1'b0);
                    #(response(RESPONSE) + (laggard_data == next ? LAG : 0.0));
                    ki[next] = 1'b0;
                    lowered_by = next;
                    wait (out_data === 1'b1);
                end
            end
        end
    endgenerate

    // ------------------------------------------------------------------------
    // checks of each register
    // ------------------------------------------------------------------------

    // A register's rails rise only in its DATA half wave, while the stage
    // before it holds that wave and while the register's request is high; its
    // complete DATA equals the value presented in that wave. Falls mirror it.

    genvar stage;
    generate
        for (stage = 1; stage <= STAGES; stage = stage + 1) begin : register
            wire [RAILS-1:0] state  = rails[stage];
            wire [RAILS-1:0] source = rails[stage - 1];
            reg  [RAILS-1:0] last;
            reg  [8*32:1]    who, request;

            initial begin
                last = 0;
                if (stage == STAGES)
                    who = "an output rail";
                else
                    $sformat(who, "a rail of register %0d", stage);
                $sformat(request, "ko%0d", stage + 1);
            end

            always @(state) if (started) begin : change
                reg [RAILS-1:0] rises, falls;
                reg [BITS-1:0]  wave;
                integer at;

                rises = state & ~last;
                falls = last & ~state;
                wave = wave_value[held[stage] / 2 + 1];
                if (stage == STAGES && (last == 0 || complete(last))
                        && $realtime - last_request > reply)
                    reply = $realtime - last_request;

                if (^state === 1'bx) begin
                    $sformat(text, "%0s is unknown", who);
                    fail(text);
                end
                for (at = 0; at < BITS; at = at + 1)
                    if (state[BITS + at] === 1'b1 && state[at] === 1'b1) begin
                        if (stage == STAGES)
                            $sformat(text, "both rails of output bit %0d are high", at);
                        else
                            $sformat(text, "both rails of bit %0d of register %0d are high",
                                     at, stage);
                        fail(text);
                    end

                if (rises != 0) begin
                    if (held[stage] % 2 == 1) begin
                        $sformat(text, "%0s rose in a NULL wave", who);
                        fail(text);
                    end
                    if (upstream(stage) != held[stage] + 1) begin
                        $sformat(text, "%0s rose outside its DATA wave", who);
                        fail(text);
                    end
                    if ((rises & ~source) != 0) begin
                        $sformat(text, "%0s rose while its input rail is low", who);
                        fail(text);
                    end
                    if (stage == STAGES) begin
                        for (at = 0; at < NEXT; at = at + 1)
                            if (ki[at] !== 1'b1) begin
                                $sformat(text, "%0s rose while ki%0d is low", who, at);
                                fail(text);
                            end
                    end else if (requested[stage] !== 1'b1) begin
                        $sformat(text, "%0s rose while %0s is low", who, request);
                        fail(text);
                    end
                    if (stage == STAGES)
                        rails_used = rails_used | rises;
                    begun[stage] = 1;
                end
                if (falls != 0) begin
                    if (held[stage] % 2 == 0) begin
                        $sformat(text, "%0s fell in a DATA wave", who);
                        fail(text);
                    end
                    if (upstream(stage) != held[stage] + 1) begin
                        $sformat(text, "%0s fell outside its NULL wave", who);
                        fail(text);
                    end
                    if ((falls & source) != 0) begin
                        $sformat(text, "%0s fell while its input rail is high", who);
                        fail(text);
                    end
                    if (stage == STAGES) begin
                        for (at = 0; at < NEXT; at = at + 1)
                            if (ki[at] !== 1'b0) begin
                                $sformat(text, "%0s fell while ki%0d is high", who, at);
                                fail(text);
                            end
                    end else if (requested[stage] !== 1'b0) begin
                        $sformat(text, "%0s fell while %0s is high", who, request);
                        fail(text);
                    end
                    begun[stage] = 1;
                end

                if (held[stage] % 2 == 0 && complete(state)) begin
                    if (state !== {wave, ~wave}) begin
                        if (stage == STAGES)
                            $sformat(text, "output %b differs from the value %b presented",
                                     state[RAILS-1:BITS], wave);
                        else
                            $sformat(text, "register %0d holds %b, not the value %b presented",
                                     stage, state[RAILS-1:BITS], wave);
                        fail(text);
                    end
                    held[stage] = held[stage] + 1;
                    begun[stage] = 0;
                    if (stage == STAGES) begin
                        data_waves = data_waves + 1;
                        out_data = 0;
                        if (TRACE)
                            $display("trace %0d output %0d", $rtoi($realtime * 1000.0 + 0.5),
                                     held[stage]);
                        -> progress;
                    end
                end else if (held[stage] % 2 == 1 && state == 0) begin
                    held[stage] = held[stage] + 1;
                    begun[stage] = 0;
                    if (stage == STAGES) begin
                        null_waves = null_waves + 1;
                        out_data = 1;
                        -> progress;
                    end
                end
                last = state;
            end

            // a completion falls only on a complete DATA wave of its register
            // and rises only on NULL
            if (COMPLETION) begin : detector
                wire     acknowledge = acknowledged[stage];
                reg [8*8:1] name;

                initial
                    if (stage == 1)
                        name = "ko";
                    else
                        $sformat(name, "ko%0d", stage);

                always @(acknowledge) if (started) begin
                    if (acknowledge === 1'b1 && state !== {RAILS{1'b0}}) begin
                        $sformat(text, "%0s rose while register %0d is not NULL", name, stage);
                        fail(text);
                    end else if (acknowledge === 1'b0 && complete(state) !== 1'b1) begin
                        $sformat(text, "%0s fell while register %0d is not a complete DATA wave",
                                 name, stage);
                        fail(text);
                    end else if (acknowledge !== 1'b0 && acknowledge !== 1'b1) begin
                        $sformat(text, "%0s is unknown", name);
                        fail(text);
                    end
                end
            end
        end
    endgenerate

    // ------------------------------------------------------------------------
    // checks of ko, the requests and the ties
    // ------------------------------------------------------------------------

    always @(ko) if (started) begin
        if (ko === 1'b1) begin
            if (in_rails !== {RAILS{1'b0}})
                fail("ko rose before the input was NULL");
        end else if (ko === 1'b0) begin
            if (!in_data || in_rails !== code)
                fail("ko fell before the input was a complete DATA wave");
        end else
            fail("ko is unknown");
    end

    // the consumer that moved last is the one the join waited for
    always @(joined) if (started) begin
        if (joined === 1'b1)
            raised_last[raised_by] = 1'b1;
        else if (joined === 1'b0)
            lowered_last[lowered_by] = 1'b1;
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
    real     rise_at [0:LATCHES*PLANNED-1];
    real     fall_at [0:LATCHES*PLANNED-1];
    integer  kind_at [0:LATCHES*PLANNED-1];
    integer  planned [0:LATCHES-1];
    event    cycle;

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
            for (bit_at = 0; bit_at < LATCHES; bit_at = bit_at + 1) begin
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

    // each pixel plays its planned pulses from the start of every cycle; they
    // end before the read, so every pixel waits for the next cycle in time
    genvar pixel;
    generate
        for (pixel = 0; pixel < LATCHES; pixel = pixel + 1) begin : pixels
            initial forever begin
                @(cycle);
                pulses(pixel);
            end
        end
    endgenerate

    initial begin : readout
        real clear, open;

        readout_seed = SEED * 1000 + 500;
        wait (started === 1'b1);
        forever begin
            clear = 2.0 * (2.0 * GUARD + WIDTH) + span(0.0, CLEAR);
            open = 2.0 * (2.0 * GUARD + WIDTH) + span(0.0, OPEN);
            plan(clear, open);
            clr = 1'b1;
            -> cycle;
            #(clear);
            if (TRACE)
                $display("trace %0d cleared %b", $rtoi($realtime * 1000.0 + 0.5), h);
            if (h !== {LATCHES{1'b0}}) begin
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
    end

    // reference of the latches, reset dominant
    always @(hit or clr) begin
        if (clr === 1'b1)
            expected = {LATCHES{1'b0}};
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

    // a latch rises only while clr is low and falls only while it is high
    always @(h) if (started) begin : latches
        integer at;

        for (at = 0; at < LATCHES; at = at + 1) begin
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
