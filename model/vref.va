// Behavioural model of the VREF macro: output against code, temperature and supply.
`include "disciplines.vams"
`include "constants.vams"

module vref(VDD, VSS, D0, D1, D2, D3, D4, D5, VREF);
inout VDD, VSS, D0, D1, D2, D3, D4, D5, VREF;
electrical VDD, VSS, D0, D1, D2, D3, D4, D5, VREF;

// TERMS OF EACH CODE
// v27_N (V), tc1_N (V/C), tc2_N (V/C^2) and line_N (V/V) for code N, and the
// settings vdd0, idd and rout, with the typical fit as defaults.
`include "vref_terms.vams"

integer code;
real half, v27, tc1, tc2, line, dt, vout;

analog begin
  // CODE PINS
  // Each pin counts as 1 above half the supply.
  half = V(VDD, VSS) / 2;
  code = (V(D0, VSS) > half ? 1 : 0) + (V(D1, VSS) > half ? 2 : 0) + (V(D2, VSS) > half ? 4 : 0)
       + (V(D3, VSS) > half ? 8 : 0) + (V(D4, VSS) > half ? 16 : 0) + (V(D5, VSS) > half ? 32 : 0);
  `include "vref_select.vams"

  // OUTPUT
  dt = $temperature - `P_CELSIUS0 - 27.0;
  vout = v27 + tc1 * dt + tc2 * dt * dt + line * (V(VDD, VSS) - vdd0);
  I(VREF, VSS) <+ (V(VREF, VSS) - vout) / rout;

  // SUPPLY CURRENT
  I(VDD, VSS) <+ idd;
end
endmodule
