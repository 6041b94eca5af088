# ==============================================================================
# tests/cases/size_tt27.toml        TIA sizing case at tt 27 C on a small grid
# ==============================================================================
# specs/tia.toml with the limits and rows cut to tt 27 C, two core sizes of
# each device and two bias sources, so the whole search and its ngspice check
# run in a test. The pass device is sized at tt 27 C, the only corner here.

limits = "tests/cases/size_tt27.limits.toml"
rows   = "tests/cases/size_tt27.rows.toml"
tables = "build/lut"

# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

[margins]
zt_high   = {add = 1.5}
bw        = {part = 0.10}
peaking   = {add = 0.3}
noise     = {part = 0.20}
thd       = {add = 1.0}
gain_step = {add = 0.5}
idd       = {part = 0.0}

# ------------------------------------------------------------------------------
# Rail
# ------------------------------------------------------------------------------

[rail]
mode          = "regulated"
n             = 4
regulating_mv = 200
regulating_k  = 1.1
iref_k        = [0.9, 1.1]
bandgap_ma    = 0.1

# IREF copies, in fingers of w by l
[rail.mirror]
model     = "sky130_fd_pr__nfet_01v8"
w         = 5.0
l         = 1.0
input     = 2
reference = 2
tail      = 1
sink      = 2

# PMOS reference diode and the bias source that copies it into V_Y
[rail.source]
model     = "sky130_fd_pr__pfet_01v8"
w         = 5.0
l         = 1.0
reference = 8
output    = [8, 16]

# Fewest fingers whose drop with the gate at VSS stays within drop_mv at the
# dark load of drop_corner and drop_temp.
[rail.pass]
model        = "sky130_fd_pr__pfet_01v8"
w            = 5.0
l            = 0.15
drop_mv      = 20
drop_corner  = "tt"
drop_temp    = 27
most_fingers = 64

# MOS resistor and MOS capacitor from V_Y to the amplifier's reference input
[rail.filter]
resistor = {w = 0.42, l = 10.0}
cap      = {w = 5.0, l = 5.0, fingers = 16}

# error amplifier
[rail.pair]
model   = "sky130_fd_pr__nfet_01v8"
w       = 5.0
l       = 0.5
fingers = 2

[rail.load]
model   = "sky130_fd_pr__pfet_01v8_lvt"
w       = 5.0
l       = 1.0
fingers = 1

[rail.stage2]
model   = "sky130_fd_pr__pfet_01v8_lvt"
w       = 5.0
l       = 1.0
fingers = 4

# Miller MIM and its zero resistor of the feedback resistor type, ohm at tt 27 C
[rail.miller]
w = 25.0
l = 25.0

[rail.zero]
ohm = 5000

# long PMOS that holds the pass gate at VDD until the sink carries current
[rail.keeper]
w = 0.42
l = 8.0

# MIM plates and a MOS capacitor on VDDA
[rail.decoupling]
mim = {w = 30.0, l = 30.0, count = 4}
mos = {w = 5.0, l = 4.0, fingers = 16}

# IREF = ratio U_T ln 8 / R1, with R1 of the named resistor
[iref]
tt27_ua  = 20.0
ratio    = 2
resistor = "res_xhigh_po"

# ------------------------------------------------------------------------------
# Search grid
# ------------------------------------------------------------------------------
# Lengths and sides in um. The legs are solved for equal steps of gain_step_db
# at tt 27 C, and each switch takes the fewest fingers whose worst-corner
# on-resistance stays within switch_share of its leg.

[grid]
l              = [0.15]
nfet_fingers   = [4, 8]
pfet_fingers   = [8, 12]
gain_step_db   = [3.0]
rf3_step       = 0.05
leg_step       = 0.01
segment_max    = 12.0
switch_fingers = [2, 4, 8, 12, 16]
switch_share   = 0.2
cf_side        = [0.0, 1.5, 1.8, 2.1, 2.4, 2.7, 3.0]
candidates     = 2

# ------------------------------------------------------------------------------
# Fixed parts
# ------------------------------------------------------------------------------

[parts]
resistor       = "sky130_fd_pr__res_high_po_1p41"
resistor_w     = 1.41
capacitor      = "sky130_fd_pr__cap_mim_m3_1"
switch         = "sky130_fd_pr__nfet_01v8_lvt"
replica_cap    = 7.0
decoder_nfet_w = 0.65
decoder_pfet_w = 1.0
decoder_l      = 0.15

# ------------------------------------------------------------------------------
# Wiring allowance
# ------------------------------------------------------------------------------
# What the extraction adds to the schematic, fitted to the extracted tia_core
# netlists of two cores (8 + 16 and 8 + 8 fingers). Node capacitances in F,
# the _finger terms for each core finger; r_gate in ohm for one finger, shared
# by all of them.

[wiring]
c_in         = 7e-15
c_in_finger  = 0.375e-15
c_out        = 12e-15
c_out_finger = 1.25e-15
c_leg        = 3e-15
c_leg_out    = 2e-15
c_across     = 2.7e-15
r_gate       = 1200
