// ==============================================================================
// tb_th12.v : TH12 gate over every vector from every prior vector
// ==============================================================================

`timescale 1ns / 1ps

module tb_th12;
    parameter SETTLE = 10;

    reg          a, b;
    reg          expected, last;
    wire         Z;
    integer      prior, next;
    integer      count, errors, sets, resets, pairs;

    ucTH12 dut (.A(a), .B(b), .Z(Z));

    // one step: drive, settle, compare with Z = A | B
    task apply(input [1:0] vector);
        begin
            {a, b} = vector;
            expected = vector[1] | vector[0];
            #(SETTLE);
            if (Z !== expected) begin
                errors = errors + 1;
                $display("step %0d: A %b B %b, Z %b, expected %b", count + 1, a, b, Z, expected);
            end
            if (last === 1'b0 && Z === 1'b1)
                sets = sets + 1;
            if (last === 1'b1 && Z === 1'b0)
                resets = resets + 1;
            last = Z;
            count = count + 1;
        end
    endtask

    initial begin
        count = 0;
        errors = 0;
        sets = 0;
        resets = 0;
        pairs = 0;
        last = 1'bx;

        // A is the top bit of each vector
        for (prior = 0; prior < 4; prior = prior + 1) begin
            for (next = 0; next < 4; next = next + 1) begin
                apply(prior[1:0]);
                apply(next[1:0]);
                pairs = pairs + 1;
            end
        end

        $display("pairs %0d", pairs);
        $display("steps %0d", count);
        $display("errors %0d", errors);
        $display("sets %0d", sets);
        $display("resets %0d", resets);
        $finish;
    end
endmodule
