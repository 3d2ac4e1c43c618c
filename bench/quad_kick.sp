* start-up kick into one master latch output
* ngspice's transient has no device noise, so a matched divider can stay in its symmetric state.
* This pulse of 2 fC, 0.5 ns after delay, stands in for that noise.
.subckt quad_kick node delay=0 current=20u
ikick 0 node pulse(0 {current} {delay + 0.5n} 20p 20p 100p)
.ends quad_kick
