// ==============================================================================
// tb_thmm.v : THmm testbench driven by a sequence file
// ==============================================================================

`timescale 1ns / 1ps

module tb_thmm;
    parameter WIDTH  = 2;
    parameter DEPTH  = 64;
    parameter SETTLE = 10;

    reg  [WIDTH:0]   steps [0:DEPTH-1];
    reg  [WIDTH-1:0] drive;
    reg  [8*1024:1]  path;
    reg              last;
    wire             Z;
`ifdef COMPLEMENT
    wire             ZN;
    integer          zn_errors;
`endif
    integer          count, errors, sets, resets;

    `CELL dut (`PORTS);

    initial begin
        if (!$value$plusargs("steps=%s", path))
            $fatal(1, "no +steps=FILE given");
        $readmemb(path, steps);

        count = 0;
        errors = 0;
        sets = 0;
        resets = 0;
        last = 1'bx;
`ifdef COMPLEMENT
        zn_errors = 0;
`endif

        // the steps end at the first word that is not all 0 and 1
        while (count < DEPTH && ^steps[count] !== 1'bx) begin
            drive = steps[count][WIDTH:1];
            #(SETTLE);
            if (Z !== steps[count][0]) begin
                errors = errors + 1;
                $display("step %0d: inputs %b, Z %b, expected %b", count + 1, drive, Z, steps[count][0]);
            end
`ifdef COMPLEMENT
            if (ZN !== ~steps[count][0]) begin
                zn_errors = zn_errors + 1;
                $display("step %0d: inputs %b, ZN %b, expected %b", count + 1, drive, ZN, ~steps[count][0]);
            end
`endif
            if (last === 1'b0 && Z === 1'b1)
                sets = sets + 1;
            if (last === 1'b1 && Z === 1'b0)
                resets = resets + 1;
            last = Z;
            count = count + 1;
        end

        $display("steps %0d", count);
        $display("errors %0d", errors);
        $display("sets %0d", sets);
        $display("resets %0d", resets);
`ifdef COMPLEMENT
        $display("zn_errors %0d", zn_errors);
`endif
        $finish;
    end
endmodule
