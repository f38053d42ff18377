// ==============================================================================
// ucINV_X1.v : inverter, function only
// ==============================================================================

`timescale 1ns / 1ps
`celldefine
module ucINV_X1 (A, Y);
    input  A;
    output Y;

    not (Y, A);
endmodule
`endcelldefine
