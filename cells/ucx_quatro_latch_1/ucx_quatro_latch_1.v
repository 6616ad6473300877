// ucx_quatro_latch_1 -- behavioural model: positive-level latch, the function of
// the kit's sg13g2_dlhq_1 (Q follows D while GATE is high, holds while it is low).
`timescale 1ns/1ps
module ucx_quatro_latch_1 (D, GATE, Q);
    input D, GATE;
    output reg Q;
    always @(D or GATE)
        if (GATE) Q = D;
endmodule
