* a buf_2 whose output never rises: X is held at VGND
.subckt fidmux__buf_2 A VGND VNB VPB VPWR X
rhold X VGND 1k
.ends
