* Resistor dividers between the rails, for the logic-level check of the DC point

.subckt divider A VGND VNB VPB VPWR P09 P11 P50 P89 P91
R91u VPWR P91 9k
R91d P91 VGND 91k
R89u VPWR P89 11k
R89d P89 VGND 89k
R50u VPWR P50 50k
R50d P50 VGND 50k
R11u VPWR P11 89k
R11d P11 VGND 11k
R09u VPWR P09 91k
R09d P09 VGND 9k
.ends
