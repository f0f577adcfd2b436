* reader accepts: continuation lines, comment lines and inline comments
.option scale=1
.subckt ex_cont_1 A Y
+ VGND VNB VPB VPWR
* pull-down
XM1 Y A VGND VNB
+ sky130_fd_pr__nfet_01v8 $ model on its own line
* a comment inside a continued statement
+ w=0.42 l=0.15 ; inline comment

XM2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.58
+ l=0.15
.ends
.end
