* Kaumix: double-balanced downconversion mixer macro, IHP SG13G2 (hand-written top level).
* 900 MHz RF, 1 GHz LO (high side), 100 MHz IF into 400 ohm differential + 2 pF a side.
* Pins as in the plan's port table. Blocks are xschem leaf cells, netlisted by 'make netlists':
*   core    = gm_stage + linearizer + quad (hierarchical schematic xschem/core.sch)
*   lo_in   LO termination and DC blocks onto the quad bases
*   biasgen trimmed DAC, replica stack (VA), VBQ, VCQ, load bleed, buffer bias, sense replica,
*           power control: EN and IREF's presence switch the header that feeds VCCG
*   ifbuf   emitter followers under hv cascodes, hv sinks
.include ../build/netlist/core.spice
.include ../build/netlist/lo_in.spice
.include ../build/netlist/biasgen.spice
.include ../build/netlist/ifbuf.spice

.subckt kaumix VCC VSS RFP RFN LOP LON IFP IFN IREF TRIM3 TRIM2 TRIM1 TRIM0 TEST SENSE EN
xcore RFP RFN LOBP LOBN VA VSNK VCQ VBQ QP QN RC SC TEST VCCG VSS core
xlo LOP LON LOBP LOBN VSS lo_in
xbias IREF TRIM3 TRIM2 TRIM1 TRIM0 TEST SENSE EN RC VA VSNK VCQ VBQ VBUF SC VCCG VCC VSS biasgen
xbuf QP QN IFP IFN VBUF VCCG VSS ifbuf
* Estimated wire loads of the nets between blocks (routing ~100 to 300 um of Metal2/3 at ~0.1 fF/um).
xw1 QP VSS cparasitic C=20f
xw2 QN VSS cparasitic C=20f
xw3 LOBP VSS cparasitic C=15f
xw4 LOBN VSS cparasitic C=15f
xw5 RC VSS cparasitic C=30f
xw6 VA VSS cparasitic C=20f
xw7 VBQ VSS cparasitic C=20f
xw8 VCQ VSS cparasitic C=20f
xw9 VSNK VSS cparasitic C=20f
xw10 VBUF VSS cparasitic C=30f
xw11 SC VSS cparasitic C=20f
* the switched rail from biasgen's header to the core's load and the buffers' strings
xw12 VCCG VSS cparasitic C=50f
.ends kaumix
