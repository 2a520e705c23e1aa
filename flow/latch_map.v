// Latch mapping for rf_ctrl

// reset latch, open while E is high
module $_DLATCH_PN0_(input E, input R, input D, output Q);
    sg13g2_dlhrq_1 _TECHMAP_REPLACE_ (
        .D(D),
        .GATE(E),
        .RESET_B(R),
        .Q(Q)
    );
endmodule

// reset latch, open while E is low
// Keep the high-enable reset latch and invert its gate, so that the enable
// logic ends in one gate that synthesis can merge (NOR instead of OR).
module $_DLATCH_NN0_(input E, input R, input D, output Q);
    wire gate;
    \$_NOT_ invert (.A(E), .Y(gate));
    sg13g2_dlhrq_1 _TECHMAP_REPLACE_ (
        .D(D),
        .GATE(gate),
        .RESET_B(R),
        .Q(Q)
    );
endmodule

// plain latches
module $_DLATCH_P_(input E, input D, output Q);
    sg13g2_dlhq_1 _TECHMAP_REPLACE_ (
        .D(D),
        .GATE(E),
        .Q(Q)
    );
endmodule

module $_DLATCH_N_(input E, input D, output Q);
    wire gate;
    \$_NOT_ invert (.A(E), .Y(gate));
    sg13g2_dlhq_1 _TECHMAP_REPLACE_ (
        .D(D),
        .GATE(gate),
        .Q(Q)
    );
endmodule
