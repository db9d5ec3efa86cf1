* ==============================================================================
* fixtures.spice  --  testbench loads and drivers around the filter
* ==============================================================================
* Ports are driven as a system would drive them: 1 kOhm per signal side,
* 1 ns clock edges through 50 Ohm, 1 Ohm supply, 10 uA bias with a 10 MOhm
* shunt. Loads are the next stage's, built from the kit's devices and the
* project's own switches.

* ------------------------------------------------------------------------------
* ADC sampling load
* ------------------------------------------------------------------------------

* 80 units per side (505 fF, as one cap_cmim of equal area and perimeter),
* sampled in the output phase and reset to VDD/2 in the other.
.subckt adcload INP INN P1D P1DB P2D P2DB VMID VDD VSS
XSP INP SP   P2D P2DB VDD VSS tgate
XRP SP  VMID P1D P1DB VDD VSS tgate
XCP SP  VSS  cap_cmim w=18.3u l=18.3u
XSN INN SN   P2D P2DB VDD VSS tgate
XRN SN  VMID P1D P1DB VDD VSS tgate
XCN SN  VSS  cap_cmim w=18.3u l=18.3u
.ends adcload

* ------------------------------------------------------------------------------
* Next-stage input load
* ------------------------------------------------------------------------------

* The input capacitor of a following biquad (25 units, 158 fF per side),
* charged from the output in the output phase and returned to VCMO in the
* other. Its far plate sits on VCMI, where the next summing node would be.
.subckt stageload INP INN P1D P1DB P2D P2DB VCMO VCMI VDD VSS
XSP INP BP   P2D P2DB VDD VSS tgate
XRP BP  VCMO P1D P1DB VDD VSS tgate
XCP VCMI BP  cap_cmim w=10.21u l=10.21u
XSN INN BN   P2D P2DB VDD VSS tgate
XRN BN  VCMO P1D P1DB VDD VSS tgate
XCN VCMI BN  cap_cmim w=10.21u l=10.21u
.ends stageload
