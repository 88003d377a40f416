* SoC side of the logic pins

* dvdd from the SoC's core supply through the resistance of its strap, and en held high
* by a gate with 1 kohm of output resistance. clk is held low by such a gate, as an SoC
* gates a clock: the ready logic runs on dvdd alone and its state does not reach the
* analog side, so the rows of the specification spare the solver its clock edges. The
* wake testbench runs the clock.
.subckt soc_pins dvdd en clk ready vss
vdvdd dvdd_source vss {dvdd}
rdvdd dvdd_source dvdd 1
ven en_source vss {dvdd}
ren en_source en 1k
rclk vss clk 1k

* input of the SoC's ready register
cready ready vss 5f
.ends soc_pins
