* schematic of the tap-strip cases
.subckt good VPWR VGND VPB VNB
.ends
.subckt rails_shorted VPWR VGND VPB VNB
.ends
.subckt with_device VPWR VGND VPB VNB
.ends
.subckt garbled VPWR VGND VPB VNB
.ends
.subckt swapped VPWR VGND VNB VPB
.ends
