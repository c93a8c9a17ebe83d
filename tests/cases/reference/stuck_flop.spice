* A "flip-flop" whose Q never leaves 0 V, in the pin order of the kit's
* flops, for the sequential reference's own tests: every probe that needs Q to
* rise fails, so a search must end in an error, never a value.
.subckt stuck_flop CLK D VGND VNB VPB VPWR Q
rq Q VGND 1k
rclk CLK VGND 1meg
rd D VGND 1meg
.ends
