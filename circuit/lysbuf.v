// Black box of the lysbuf test buffer macro for the chip netlist.
module lysbuf (
    input  wire in,
    input  wire en,
    output wire pad,
    inout  wire vdd,
    inout  wire vss
);
endmodule
