[corner.tt]
folder = "tt_1p20V_27C"
process = "tt"
vdd = 1.20
temp = 27
slowness = 1.0

[cell.fp_standin_ms]
ports = ["D", "CLK", "Q", "VDD", "VSS"]
data = "D"
clock = "CLK"
output = "Q"
edges = ["rise"]
state = ["s", "sb"]
pulsed = false
clock_slews = [0.0186, 0.1]
loads = [0.001, 0.01]
constraint_clock_slews = [0.1]
constraint_data_slews = [0.1]
power_data_slews = [0.1]
width_clock_slews = [0.1]
period_clock_slews = [0.1]
constraint_load = 0.01
