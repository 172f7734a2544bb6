// guard_tap: supply-only row cell, no logic
module guard_tap (
    inout VDD,
    inout VSS,
    inout VDDQ
);
endmodule
