* ==============================================================================
* sar_analog.spice   Namquill analog core: DACs, switches, comparator
* ==============================================================================

.subckt sar_analog VDD VSS VREF VCM VINP VINN SMP SMPT CKC
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ CMP CMPB

* ---- P array ----------------------------------------------------------------

* capacitors, index 0 is BX
XCP TOPP BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 cdac

* bottom-plate input switches
XSP9 VDD VSS VINP BP9 SMP tgate
XSP8 VDD VSS VINP BP8 SMP tgate
XSP7 VDD VSS VINP BP7 SMP tgate
XSP6 VDD VSS VINP BP6 SMP tgate
XSP5 VDD VSS VINP BP5 SMP tgate
XSP4 VDD VSS VINP BP4 SMP tgate
XSP3 VDD VSS VINP BP3 SMP tgate
XSP2 VDD VSS VINP BP2 SMP tgate
XSP1 VDD VSS VINP BP1 SMP tgate
XSP0 VDD VSS VINP BP0 SMP tgate

* bottom-plate drivers, three-state while sampling, from SMP delayed
* B9, B8 and B7 carry 64 units a driver, so every driver's helper moves its
* plate at about the same rate and a held group's output pair holds at most 64
* units. With one driver each, B9 was dragged through the floating top plate and
* lifted it 0.37 V above VDD at ss_hot.
XDP9A VDD VSS VREF DP9 ZP BP9 drv
XDP9B VDD VSS VREF DP9 ZP BP9 drv
XDP9C VDD VSS VREF DP9 ZP BP9 drv
XDP9D VDD VSS VREF DP9 ZP BP9 drv
XDP8A VDD VSS VREF DP8 ZP BP8 drv
XDP8B VDD VSS VREF DP8 ZP BP8 drv
XDP7 VDD VSS VREF DP7 ZP BP7 drv
XDP6 VDD VSS VREF DP6 ZP BP6 drv
XDP5 VDD VSS VREF DP5 ZP BP5 drv
XDP4 VDD VSS VREF DP4 ZP BP4 drv
XDP3 VDD VSS VREF DP3 ZP BP3 drv
XDP2 VDD VSS VREF DP2 ZP BP2 drv
XDP1 VDD VSS VREF DP1 ZP BP1 drv
XDP0 VDD VSS VREF DP0 ZP BP0 drv

* top-plate reset to VCM
XTP VDD VSS VCM TOPP SMPT topsw

* ---- N array ----------------------------------------------------------------

* capacitors, index 0 is BX
XCN TOPN BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 cdac

* bottom-plate input switches
XSN9 VDD VSS VINN BN9 SMP tgate
XSN8 VDD VSS VINN BN8 SMP tgate
XSN7 VDD VSS VINN BN7 SMP tgate
XSN6 VDD VSS VINN BN6 SMP tgate
XSN5 VDD VSS VINN BN5 SMP tgate
XSN4 VDD VSS VINN BN4 SMP tgate
XSN3 VDD VSS VINN BN3 SMP tgate
XSN2 VDD VSS VINN BN2 SMP tgate
XSN1 VDD VSS VINN BN1 SMP tgate
XSN0 VDD VSS VINN BN0 SMP tgate

* bottom-plate drivers, three-state while sampling, from SMP delayed
* counts as in the P array
XDN9A VDD VSS VREF DN9 ZN BN9 drv
XDN9B VDD VSS VREF DN9 ZN BN9 drv
XDN9C VDD VSS VREF DN9 ZN BN9 drv
XDN9D VDD VSS VREF DN9 ZN BN9 drv
XDN8A VDD VSS VREF DN8 ZN BN8 drv
XDN8B VDD VSS VREF DN8 ZN BN8 drv
XDN7 VDD VSS VREF DN7 ZN BN7 drv
XDN6 VDD VSS VREF DN6 ZN BN6 drv
XDN5 VDD VSS VREF DN5 ZN BN5 drv
XDN4 VDD VSS VREF DN4 ZN BN4 drv
XDN3 VDD VSS VREF DN3 ZN BN3 drv
XDN2 VDD VSS VREF DN2 ZN BN2 drv
XDN1 VDD VSS VREF DN1 ZN BN1 drv
XDN0 VDD VSS VREF DN0 ZN BN0 drv

* top-plate reset to VCM
XTN VDD VSS VCM TOPN SMPT topsw

* ---- Driver release ----------------------------------------------------------

* The drivers take SMP through a kit buffer, so they release the plates only
* after the input switches hold them and engage only after the switches open.
* With SMP on every driver directly, the drivers released first, and a held
* plate was lifted through the top plate 187 mV above VREF at ss_cold. A buf_1
* rather than a buf_2, because the first drive after sampling is not ramped
* and a faster enable edge sharpened it to 95 mV past a rail at ff, 1.98 V.
XBZP SMP VSS VSS VDD VDD ZP sky130_fd_sc_hd__buf_1
XBZN SMP VSS VSS VDD VDD ZN sky130_fd_sc_hd__buf_1

* ---- Comparator ----------------------------------------------------------------

* INP from the N top plate and INN from the P top plate, so CMP is high when
* VINP - VINN exceeds VREF (kP - kN) / 512
XCMP VDD VSS CKC TOPN TOPP CMP CMPB comparator

* ---- Wire loads, estimated -----------------------------------------------------

* input bus along ten switches
CWVINP VINP VSS 20f
CWVINN VINN VSS 20f
* bottom-plate strap from switch and driver to the array
CWBP9 BP9 VSS 6f
CWBP8 BP8 VSS 4f
CWBP7 BP7 VSS 3f
CWBP6 BP6 VSS 3f
CWBP5 BP5 VSS 3f
CWBP4 BP4 VSS 3f
CWBP3 BP3 VSS 3f
CWBP2 BP2 VSS 3f
CWBP1 BP1 VSS 3f
CWBP0 BP0 VSS 3f
CWBN9 BN9 VSS 6f
CWBN8 BN8 VSS 4f
CWBN7 BN7 VSS 3f
CWBN6 BN6 VSS 3f
CWBN5 BN5 VSS 3f
CWBN4 BN4 VSS 3f
CWBN3 BN3 VSS 3f
CWBN2 BN2 VSS 3f
CWBN1 BN1 VSS 3f
CWBN0 BN0 VSS 3f
* top plate to the comparator
CWTOPP TOPP VSS 5f
CWTOPN TOPN VSS 5f
* control nets from the logic buffers
CWSMP SMP VSS 40f
* drivers' enable, 14 drivers a side
CWZP ZP VSS 20f
CWZN ZN VSS 20f
CWSMPT SMPT VSS 15f
CWCKC CKC VSS 10f
CWDP9 DP9 VSS 8f
CWDP8 DP8 VSS 6f
CWDP7 DP7 VSS 4f
CWDP6 DP6 VSS 4f
CWDP5 DP5 VSS 4f
CWDP4 DP4 VSS 4f
CWDP3 DP3 VSS 4f
CWDP2 DP2 VSS 4f
CWDP1 DP1 VSS 4f
CWDP0 DP0 VSS 4f
CWDN9 DN9 VSS 8f
CWDN8 DN8 VSS 6f
CWDN7 DN7 VSS 4f
CWDN6 DN6 VSS 4f
CWDN5 DN5 VSS 4f
CWDN4 DN4 VSS 4f
CWDN3 DN3 VSS 4f
CWDN2 DN2 VSS 4f
CWDN1 DN1 VSS 4f
CWDN0 DN0 VSS 4f

.ends sar_analog
