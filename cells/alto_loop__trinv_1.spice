* ----------------------------------------------------------------------------
* alto_loop__trinv_1.spice: topology-reconfigurable inverter, schematic
* ----------------------------------------------------------------------------
* Sizes are in um, as the kit's netlists give them under the models' scale of
* 1u. Every size is a parameter whose default is the schematic of the stage
* study (D.passp and the gate switches sized there; the rest as the starting
* schematic).

.subckt alto_loop__trinv_1 A C1 C2 VB VP VGND VNB VPB VPWR Y
+ wen=1 len=0.3 wep=2 lep=0.3
+ wdn=2 ldn=0.5 wdpass=4 ldpass=0.5 wdpassp=16 ldpassp=0.15
+ wcn=0.65 lcn=0.15 wcp=1 lcp=0.15
+ wsn=4 lsn=0.5 wsp=8 lsp=0.5 wsoff=1 lsoff=0.15
+ wpu=4 lpu=0.15 wpg=1 lpg=1 wpd=2 lpd=0.5
+ wbn=2 lbn=0.5 wbp=4 lbp=0.5

* complement of A
XEN   h   A   VGND VNB sky130_fd_pr__nfet_01v8     w={wen}     l={len}
XEP   h   A   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wep}     l={lep}

* pull-down gate driver, G from 0 to VP
XDN     g A VGND VNB sky130_fd_pr__nfet_01v8     w={wdn}     l={ldn}
XDPASS  g h VP   VNB sky130_fd_pr__nfet_01v8     w={wdpass}  l={ldpass}
XDPASSP g A VP   VPB sky130_fd_pr__pfet_01v8_hvt w={wdpassp} l={ldpassp}

* pass-gate 1 gate, VB or ground
XC1N   c1b C1  VGND VNB sky130_fd_pr__nfet_01v8     w={wcn}   l={lcn}
XC1P   c1b C1  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wcp}   l={lcp}
XS1N   p1  C1  VB   VNB sky130_fd_pr__nfet_01v8     w={wsn}   l={lsn}
XS1P   p1  c1b VB   VPB sky130_fd_pr__pfet_01v8_hvt w={wsp}   l={lsp}
XS1OFF p1  c1b VGND VNB sky130_fd_pr__nfet_01v8     w={wsoff} l={lsoff}

* pass-gate 2 gate, VB or ground
XC2N   c2b C2  VGND VNB sky130_fd_pr__nfet_01v8     w={wcn}   l={lcn}
XC2P   c2b C2  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wcp}   l={lcp}
XS2N   p2  C2  VB   VNB sky130_fd_pr__nfet_01v8     w={wsn}   l={lsn}
XS2P   p2  c2b VB   VPB sky130_fd_pr__pfet_01v8_hvt w={wsp}   l={lsp}
XS2OFF p2  c2b VGND VNB sky130_fd_pr__nfet_01v8     w={wsoff} l={lsoff}

* pull-up, measured pass-gates and pull-down
XPU  z h    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpu} l={lpu}
XPG1 z p1 x    VNB sky130_fd_pr__nfet_01v8     w={wpg} l={lpg}
XPG2 z p2 x    VNB sky130_fd_pr__nfet_01v8     w={wpg} l={lpg}
XPD  x g  VGND VNB sky130_fd_pr__nfet_01v8     w={wpd} l={lpd}

* output buffer
XB1N Y z VGND VNB sky130_fd_pr__nfet_01v8     w={wbn} l={lbn}
XB1P Y z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wbp} l={lbp}

.ends
