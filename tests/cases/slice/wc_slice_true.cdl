* Expected CDL of wc_slice_true for tests/unit/test_slice.cpp: one instance for each cell line of
* slices/wc_slice_true.slice, each leaf pin on the net whose line names it, the leaf supplies on the
* rails (VNB on VGND, VPB on VPWR), and the ports in name order with the rails last.
.subckt wc_slice_true A B CI CO S VGND VPWR
*.PININFO A:I B:I CI:I CO:O S:O VGND:B VPWR:B
Xcmux A CI P PB carry VGND VGND VPWR VPWR wc_cmux_tg
Xrestore carry CO VGND VGND VPWR VPWR wc_inv_2
Xtap VGND VPWR wc_tap
Xpropagate PB P VGND VGND VPWR VPWR wc_inv_2
Xxnor A B PB VGND VGND VPWR VPWR wc_xnor2_tg
Xxor CI P S VGND VGND VPWR VPWR wc_xor2_tg
.ends
