* 1 MHz clock through 1 kOhm, a rail-to-rail sine rising through VDDD/2 at 0.5 us as a square clock
* would. CLK feeds only the controller's input bridge, which switches at its thresholds, so the sine
* clocks the controller as a square wave does without two breakpoints at every edge (one enable run
* at tt, alone on the machine: 67 s against 96 s; Design failures, CI time).
VCLK clks 0 sin({vddd/2} {vddd/2} 1meg 0.25u 0 -90)
RCLK clks clk 1k
