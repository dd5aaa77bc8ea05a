# sg13g2_sdfrbp_2: rising-edge scan flip-flop with active-low reset, Q and Q_N

cell = "sg13g2_sdfrbp_2"
kind = "flop"
clock = "CLK"

# The slave node of the kit netlist that holds the stored value, which Q follows through
# two inverters, as in sg13g2_dfrbp_1
state_node = "net5"

[[pin]]
name = "CLK"
direction = "input"
clock = true

[[pin]]
name = "D"
direction = "input"
nextstate_type = "data"

[[pin]]
name = "RESET_B"
direction = "input"

[[pin]]
name = "SCD"
direction = "input"
nextstate_type = "scan_in"
signal_type = "test_scan_in"

[[pin]]
name = "SCE"
direction = "input"
nextstate_type = "scan_enable"
signal_type = "test_scan_enable"

[[pin]]
name = "Q"
direction = "output"
function = "IQ"
signal_type = "test_scan_out"

[[pin]]
name = "Q_N"
direction = "output"
function = "IQN"
signal_type = "test_scan_out_inverted"

[ff]
state = ["IQ", "IQN"]
clocked_on = "CLK"
next_state = "(SCD&SCE)|(D&!SCE)"
clear = "!RESET_B"

# The function with scan off, as a scan-insertion tool reads it
[test_cell]
next_state = "D"

[idle]
D = 0
RESET_B = 1
SCD = 0
SCE = 0

[outputs]
Q = "state"
Q_N = "inverse"

# D is captured with SCE low and SCD with SCE high. The other source holds the stored value,
# which delays the capture: with SCE high and 10 ps slews, SCD falling is captured about 4 ps
# later with D at 1 than at 0.
[[constraint]]
pin = "D"
related = "CLK"
kinds = ["setup_rising", "hold_rising"]
side = { SCE = 0 }
follows = ["SCD"]

[[constraint]]
pin = "SCD"
related = "CLK"
kinds = ["setup_rising", "hold_rising"]
side = { SCE = 1 }
follows = ["D"]

# An SCE edge changes the captured value from one source to the other, so every probe runs
# both settings and passes only when both pass
[[constraint]]
pin = "SCE"
related = "CLK"
kinds = ["setup_rising", "hold_rising"]
settings = [{ D = 0, SCD = 1 }, { D = 1, SCD = 0 }]

[[constraint]]
pin = "RESET_B"
related = "CLK"
kinds = ["recovery_rising", "removal_rising"]
edges = ["rise"]
forces = 0
side = { D = 1 }

[[width]]
pin = "CLK"
levels = ["high", "low"]

[[width]]
pin = "RESET_B"
levels = ["low"]

# Constraint grids in ns. Every table with a falling captured value takes the point at
# 0.55 ns that the falling D tables of sg13g2_dfrbp_1 needed.
[grid]
constraint = [0.01, 0.055, 0.1, 0.25, 0.4, 0.75, 1.1, 1.8, 2.5]

[grid.tables]
"setup_rising:D:fall" = [0.01, 0.055, 0.1, 0.25, 0.4, 0.55, 0.75, 1.1, 1.8, 2.5]
"hold_rising:D:fall" = [0.01, 0.055, 0.1, 0.25, 0.4, 0.55, 0.75, 1.1, 1.8, 2.5]
"setup_rising:SCD:fall" = [0.01, 0.055, 0.1, 0.25, 0.4, 0.55, 0.75, 1.1, 1.8, 2.5]
"hold_rising:SCD:fall" = [0.01, 0.055, 0.1, 0.25, 0.4, 0.55, 0.75, 1.1, 1.8, 2.5]
"setup_rising:SCE:rise" = [0.01, 0.055, 0.1, 0.25, 0.4, 0.55, 0.75, 1.1, 1.8, 2.5]
"hold_rising:SCE:rise" = [0.01, 0.055, 0.1, 0.25, 0.4, 0.55, 0.75, 1.1, 1.8, 2.5]
"setup_rising:SCE:fall" = [0.01, 0.055, 0.1, 0.25, 0.4, 0.55, 0.75, 1.1, 1.8, 2.5]
"hold_rising:SCE:fall" = [0.01, 0.055, 0.1, 0.25, 0.4, 0.55, 0.75, 1.1, 1.8, 2.5]
