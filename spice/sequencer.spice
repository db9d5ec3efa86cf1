* ==============================================================================
* sequencer.spice  --  start-up sequencer, seq in Icarus via d_cosim
* ==============================================================================

* $ROOT is replaced by the project root wherever the deck is run by signoff.
* Build the model first: iverilog -g2012 -o build/rtl/seq.vvp rtl/seq.sv

.subckt sequencer CLK RST_N RST_INT READY VDD VSS

* ------------------------------------------------------------------------------
* Analog to digital, threshold at mid-supply
* ------------------------------------------------------------------------------
aadc  [CLK RST_N]  [clk_d rst_n_d]  sequencer_adc
.model sequencer_adc adc_bridge(in_low=0.6 in_high=0.6)

* ------------------------------------------------------------------------------
* seq in Icarus
* ------------------------------------------------------------------------------
aseq  [clk_d rst_n_d]  [rst_int_d ready_d]  sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"]

* ------------------------------------------------------------------------------
* Digital to analog, then the project's own inverters
* ------------------------------------------------------------------------------
* The bridge outputs are ideal levels, so they only drive logbuf inputs.
adac  [rst_int_d ready_d]  [rst_int_a ready_a]  sequencer_dac
.model sequencer_dac dac_bridge(out_low=0 out_high=1.2 t_rise=1n t_fall=1n)

xbuf_rst    rst_int_a  RST_INT  VDD  VSS  logbuf
xbuf_ready  ready_a    READY    VDD  VSS  logbuf

.ends sequencer
