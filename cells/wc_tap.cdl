* wc_tap: n-well tie to VPWR and substrate tie to VGND, one site of 0.46 um.
* It holds no device, and its wells are tied inside, so VNB and VPB are not ports.
.subckt wc_tap VGND VPWR
*.PININFO VGND:B VPWR:B
.ends
