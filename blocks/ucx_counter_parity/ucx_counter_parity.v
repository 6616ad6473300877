// ucx_counter_parity -- the routed block that places every cell of the library
// (spec cells.names) among kit logic: a 16-bit counter of kit flip-flops feeds a
// bank of Ucrux latches (transparent while clk is high); the held word is mixed
// with din through kit XORs into registered outputs and a registered parity bit.
// Each latch cell of the library holds a group of bits; adding a cell adds a group.
module ucx_counter_parity (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        en,
    input  wire [15:0] din,
    output reg  [15:0] dout,
    output reg         parity
);
    reg  [15:0] count;
    wire [15:0] held;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)  count <= 16'd0;
        else if (en) count <= count + 16'd1;

    // bits 0-15: ucx_quatro_latch_1
    genvar i;
    generate
        for (i = 0; i < 16; i = i + 1) begin : bank_plain
            ucx_quatro_latch_1 held_latch (.D(count[i]), .GATE(clk), .Q(held[i]));
        end
    endgenerate

    wire [15:0] mixed = held ^ din;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            dout   <= 16'd0;
            parity <= 1'b0;
        end else begin
            dout   <= mixed;
            parity <= ^mixed;
        end
endmodule
