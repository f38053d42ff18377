// ==============================================================================
// tb_hitlat.v : hit latch over every three-step sequence from both states
// ==============================================================================

`timescale 1ns / 1ps

module tb_hitlat;
    parameter SETTLE = 10;
    parameter LENGTH = 3;

    reg          hit, rst;
    reg          expected, last;
    wire         Q;
    integer      state, series, step, vector;
    integer      count, errors, sets, resets, sequences;

    ucHITLAT dut (.HIT(hit), .RST(rst), .Q(Q));

    // one step: drive, settle, compare with Q = !RST & (HIT | Q)
    task apply(input h, input r);
        begin
            hit = h;
            rst = r;
            expected = ~r & (h | expected);
            #(SETTLE);
            if (Q !== expected) begin
                errors = errors + 1;
                $display("step %0d: HIT %b RST %b, Q %b, expected %b", count + 1, h, r, Q, expected);
            end
            if (last === 1'b0 && Q === 1'b1)
                sets = sets + 1;
            if (last === 1'b1 && Q === 1'b0)
                resets = resets + 1;
            last = Q;
            count = count + 1;
        end
    endtask

    initial begin
        count = 0;
        errors = 0;
        sets = 0;
        resets = 0;
        sequences = 0;
        expected = 1'bx;
        last = 1'bx;

        // each sequence from Q = 0 and from Q = 1, both reached by a reset and left at rest
        for (state = 0; state < 2; state = state + 1) begin
            for (series = 0; series < 4 ** LENGTH; series = series + 1) begin
                apply(0, 1);
                if (state == 1)
                    apply(1, 0);
                apply(0, 0);
                if (Q !== state[0]) begin
                    errors = errors + 1;
                    $display("series %0d: Q %b at its start, expected %0d", series, Q, state);
                end

                // the first step is the top pair of bits, HIT above RST
                for (step = LENGTH - 1; step >= 0; step = step - 1) begin
                    vector = (series >> (2 * step)) & 3;
                    apply(vector[1], vector[0]);
                end
                sequences = sequences + 1;
            end
        end

        $display("sequences %0d", sequences);
        $display("steps %0d", count);
        $display("errors %0d", errors);
        $display("sets %0d", sets);
        $display("resets %0d", resets);
        $finish;
    end
endmodule
