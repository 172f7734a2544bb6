// end_cap: supply-only row cell, no logic
module end_cap (
    inout VDD,
    inout VSS,
    inout VDDQ
);
endmodule
