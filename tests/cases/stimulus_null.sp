* null timing and MDAC stimulus, written by tests/cases/make_stimulus.py (seed 20261219); do not edit
.param stim_start=5e-09 stim_stop=6.55e-07 stim_first_load=1000000000 stim_cycles=26
vclk_src clk_src 0 pwl(
+ 0.0000n 0 5.0000n 0 5.1000n {vdd} 17.5000n {vdd} 17.6000n 0 30.0000n 0 30.1000n {vdd} 42.5000n {vdd}
+ 42.6000n 0 55.0000n 0 55.1000n {vdd} 67.5000n {vdd} 67.6000n 0 80.0000n 0 80.1000n {vdd} 92.5000n {vdd}
+ 92.6000n 0 105.0000n 0 105.1000n {vdd} 117.5000n {vdd} 117.6000n 0 130.0000n 0 130.1000n {vdd} 142.5000n {vdd}
+ 142.6000n 0 155.0000n 0 155.1000n {vdd} 167.5000n {vdd} 167.6000n 0 180.0000n 0 180.1000n {vdd} 192.5000n {vdd}
+ 192.6000n 0 205.0000n 0 205.1000n {vdd} 217.5000n {vdd} 217.6000n 0 230.0000n 0 230.1000n {vdd} 242.5000n {vdd}
+ 242.6000n 0 255.0000n 0 255.1000n {vdd} 267.5000n {vdd} 267.6000n 0 280.0000n 0 280.1000n {vdd} 292.5000n {vdd}
+ 292.6000n 0 305.0000n 0 305.1000n {vdd} 317.5000n {vdd} 317.6000n 0 330.0000n 0 330.1000n {vdd} 342.5000n {vdd}
+ 342.6000n 0 355.0000n 0 355.1000n {vdd} 367.5000n {vdd} 367.6000n 0 380.0000n 0 380.1000n {vdd} 392.5000n {vdd}
+ 392.6000n 0 405.0000n 0 405.1000n {vdd} 417.5000n {vdd} 417.6000n 0 430.0000n 0 430.1000n {vdd} 442.5000n {vdd}
+ 442.6000n 0 455.0000n 0 455.1000n {vdd} 467.5000n {vdd} 467.6000n 0 480.0000n 0 480.1000n {vdd} 492.5000n {vdd}
+ 492.6000n 0 505.0000n 0 505.1000n {vdd} 517.5000n {vdd} 517.6000n 0 530.0000n 0 530.1000n {vdd} 542.5000n {vdd}
+ 542.6000n 0 555.0000n 0 555.1000n {vdd} 567.5000n {vdd} 567.6000n 0 580.0000n 0 580.1000n {vdd} 592.5000n {vdd}
+ 592.6000n 0 605.0000n 0 605.1000n {vdd} 617.5000n {vdd} 617.6000n 0 630.0000n 0 630.1000n {vdd} 642.5000n {vdd}
+ 642.6000n 0
+ )
vreset_src reset_src 0 pwl(
+ 0.0000n {vdd} 12.0000n {vdd} 12.1000n 0
+ )
