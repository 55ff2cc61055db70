# model: divider and retime saw double edges

The first deck set the adc_bridge thresholds 10 mV either side of vdd/2. Every edge then passed through the unknown state for one time step, and Icarus takes both 0 to x and x to 1 as rising edges. Each restart toggled the divider's arming flag twice, so the divider never re-armed and tc never rose, and the ring stayed on band 0.

Every adc_bridge now has in_low and in_high both at vdd/2, so an input goes straight from 0 to 1.
