// 4-bit adder with a 2:1 output select: sel high gives a + b + cin, sel low gives the bitwise
// xnor of a and b; cout is the carry, forced low when the xnor is selected
module small_design (
    input  [3:0] a,
    input  [3:0] b,
    input        cin,
    input        sel,
    output [3:0] y,
    output       cout
);
    wire [4:0] sum = a + b + cin;
    assign y = sel ? sum[3:0] : ~(a ^ b);
    assign cout = sel & sum[4];
endmodule
