module divider (
    input  logic ck8,
    output logic ck4,
    output logic ck2
);

    // no reset, like the transistor dividers, the bench deposits the start state
    always_ff @(posedge ck8) ck4 <= !ck4;
    always_ff @(posedge ck4) ck2 <= !ck2;

endmodule
