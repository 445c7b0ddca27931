# Worked examples of the reference documents, recomputed by scant.effort
#
# Each example gives its inputs as the source states them, then each figure with the value the
# source prints (as printed, a string, absent where the source prints none) and the recomputed
# value, which is what tests/test_effort.py asserts. A printed figure differs from the recomputed
# one when the recomputed value, rounded to the printed decimals, is not the printed value; those
# figures are listed in the README's Logical effort chapter. The inputs and printed figures were
# read from the sources; the recomputed figures were filled in from one run of scant.effort at six
# significant digits and set against hand arithmetic on slides 7, 9, 12, 23, 24, 29, 31, 32 and 33.
#
# Numbers may be written as fractions in strings ("4/3"). Per-stage figures are named
# FIGURE.STAGE: h (electrical effort with branching), f (stage effort g h), d (stage delay),
# c_in (input capacitance) and wp (P width: the P share of the input's gate width, times
# width_per_c, times c_in).
#
# kinds
#   gate          skewed_gate(n_series, p_series, beta, mu, n_stack, p_stack), then renormalised
#                 to reference_beta where it is given (g_own is the mean before renormalising)
#   widths        g of one input: its gate widths over those of the inverter that drives alike,
#                 whose P and N are the series widths of the pull-up and pull-down paths
#   path          stages from the input; c_in as a list is a sized path (path_delay), as a
#                 number it is sized for equal effort (size_path, with n stages); a stage gives
#                 g directly or n_series and p_series at the example's beta and mu
#   stage_count   best_stage_count(F, p_inv)
#   branches      two branches of unequal length after one NAND, solved numerically in the test

# Logical Effort, Lecture 5

[[example]]
id = "lecture5_slide3_nand3"
source = "Logical Effort, Lecture 5, slide 3"
what = "3-input NAND, WP:WN = 4:6, against the inverter 4:2"
kind = "widths"
input = [4, 6]
pull_up = [4]
pull_down = [6, 6, 6]
alike_inputs = 3
figures = [
    { name = "g", printed = "5/3", recomputed = 1.66667 },
    { name = "g_total", printed = "5", recomputed = 5 },
]

[[example]]
id = "lecture5_slide5_nor_a"
source = "Logical Effort, Lecture 5, slide 5"
what = "NOR with unequal P, input A (P 8, N 2), the P of B (24) in series"
kind = "widths"
input = [8, 2]
pull_up = [8, 24]
pull_down = [2]
figures = [
    { name = "inverter_p", printed = "6", recomputed = 6 },
    { name = "inverter_n", printed = "2", recomputed = 2 },
    { name = "c_in", printed = "10", recomputed = 10 },
    { name = "g", printed = "5/4", recomputed = 1.25 },
]

[[example]]
id = "lecture5_slide5_nor_b"
source = "Logical Effort, Lecture 5, slide 5"
what = "NOR with unequal P, input B (P 24, N 2), the P of A (8) in series"
kind = "widths"
input = [24, 2]
pull_up = [8, 24]
pull_down = [2]
figures = [
    { name = "c_in", printed = "26", recomputed = 26 },
    { name = "g", printed = "13/4", recomputed = 3.25 },
]

[[example]]
id = "lecture5_slide7_inverter"
source = "Logical Effort, Lecture 5, slide 7"
what = "inverter at beta 1.7 against the reference beta = mu = 3"
kind = "gate"
n_series = 1
p_series = 1
beta = 1.7
mu = 3
figures = [
    { name = "g_up", printed = "1.19", recomputed = 1.19118 },
    { name = "g_dn", printed = "0.675", recomputed = 0.675 },
    { name = "g", printed = "0.93", recomputed = 0.933088 },
]

[[example]]
id = "lecture5_slide7_nand2"
source = "Logical Effort, Lecture 5, slide 7"
what = "2-input NAND at beta 1.7 against the reference beta = mu = 3"
kind = "gate"
n_series = 2
p_series = 1
beta = 1.7
mu = 3
figures = [
    { name = "g_up", printed = "1.63", recomputed = 1.63235 },
    { name = "g_dn", printed = "0.925", recomputed = 0.925 },
    { name = "g", printed = "1.28", recomputed = 1.27868 },
]

[[example]]
id = "lecture5_slide8_nand2_velocity_saturation"
source = "Logical Effort, Lecture 5, slide 8"
what = "2-input NAND with WP = 2, WN = 2 against the inverter WP = 2 WN, the N stack 3/4 of two devices in series, so its equivalent inverter is 2 : 4/3 (beta 1.5)"
kind = "gate"
n_series = 2
p_series = 1
beta = 1.5
mu = 2
n_stack = "3/4"
figures = [
    { name = "g_up", printed = "4/3", recomputed = 1.33333 },
    { name = "g_dn", printed = "1", recomputed = 1 },
]

[[example]]
id = "lecture5_slide9_inverter_at_mu"
source = "Logical Effort, Lecture 5, slide 9"
what = "inverter at beta = mu = 3, referred to the inverter at beta 1.7"
kind = "gate"
n_series = 1
p_series = 1
beta = 3
mu = 3
reference_beta = 1.7
figures = [
    { name = "g", printed = "1.16", recomputed = 1.16049 },
]

[[example]]
id = "lecture5_slide9_nand2_at_1_7"
source = "Logical Effort, Lecture 5, slide 9"
what = "2-input NAND at beta 1.7, referred to the inverter at beta 1.7"
kind = "gate"
n_series = 2
p_series = 1
beta = 1.7
mu = 3
reference_beta = 1.7
figures = [
    { name = "g", printed = "1.37", recomputed = 1.37037 },
]

[[example]]
id = "lecture5_slide9_nand2_at_mu"
source = "Logical Effort, Lecture 5, slide 9"
what = "2-input NAND at beta = mu = 3, referred to the inverter at beta 1.7 (1.45 = 1.25 x 1.16)"
kind = "gate"
n_series = 2
p_series = 1
beta = 3
mu = 3
reference_beta = 1.7
figures = [
    { name = "g_own", printed = "1.25", recomputed = 1.25 },
    { name = "g", printed = "1.45", recomputed = 1.45062 },
]

[[example]]
id = "lecture5_slide12_three_stages"
source = "Logical Effort, Lecture 5, slides 12 and 13"
what = "NAND2 (WP:WN 2:2), NAND2 (6:6), NOR2 (24:6) into 60"
kind = "path"
beta = 2
mu = 2
stages = [
    { name = "1", n_series = 2, p_series = 1, p = 2 },
    { name = "2", n_series = 2, p_series = 1, p = 2 },
    { name = "3", n_series = 1, p_series = 2, p = 2 },
]
c_in = [4, 12, 30]
c_out = 60
figures = [
    { name = "G", printed = "3", recomputed = 2.96296 },
    { name = "H", printed = "15", recomputed = 15 },
    { name = "F", printed = "45", recomputed = 44.4444 },
    { name = "f.1", printed = "4", recomputed = 4 },
    { name = "f.2", printed = "3.33", recomputed = 3.33333 },
    { name = "f.3", printed = "3.33", recomputed = 3.33333 },
    { name = "effort_delay", printed = "10.66", recomputed = 10.6667 },
    { name = "P", printed = "6", recomputed = 6 },
    { name = "D", printed = "16.66", recomputed = 16.6667 },
]

[[example]]
id = "lecture5_slide15_branch"
source = "Logical Effort, Lecture 5, slide 15"
what = "inverter of 5 driving 15 on the path and 15 off it, then an inverter of 15 into 90"
kind = "path"
stages = [
    { name = "1", g = 1, p = 1, b = 2 },
    { name = "2", g = 1, p = 1 },
]
c_in = [5, 15]
c_out = 90
figures = [
    { name = "GH", printed = "18", recomputed = 18 },
    { name = "f.1", printed = "6", recomputed = 6 },
    { name = "f.2", printed = "6", recomputed = 6 },
    { name = "F", printed = "36", recomputed = 36 },
]

[[example]]
id = "lecture5_slide17_branched_path"
source = "Logical Effort, Lecture 5, slide 17"
what = "the path of slide 12 with each NAND2 also driving a copy of the next gate"
kind = "path"
beta = 2
mu = 2
stages = [
    { name = "1", n_series = 2, p_series = 1, p = 2, b = 2 },
    { name = "2", n_series = 2, p_series = 1, p = 2, b = 2 },
    { name = "3", n_series = 1, p_series = 2, p = 2 },
]
c_in = [4, 12, 30]
c_out = 60
figures = [
    { name = "G", printed = "3", recomputed = 2.96296 },
    { name = "H", printed = "15", recomputed = 15 },
    { name = "h.1", printed = "6", recomputed = 6 },
    { name = "h.2", printed = "5", recomputed = 5 },
    { name = "h.3", printed = "2", recomputed = 2 },
    { name = "f.1", printed = "8", recomputed = 8 },
    { name = "f.2", printed = "6.66", recomputed = 6.66667 },
    { name = "f.3", printed = "3.33", recomputed = 3.33333 },
    { name = "F", printed = "177.8", recomputed = 177.778 },
]

[[example]]
id = "lecture5_slide23_sizing"
source = "Logical Effort, Lecture 5, slides 22 and 23"
what = "the captured text holds the products of slide 23 but not the figure of slide 22; the path is read from them as an inverter of input 10, a NOR2 (x), a NAND2 (y) and an inverter (z) into 20"
kind = "path"
stages = [
    { name = "in", g = 1, p = 1 },
    { name = "x", g = "5/3", p = 2 },
    { name = "y", g = "4/3", p = 2 },
    { name = "z", g = 1, p = 1 },
]
c_in = 10
c_out = 20
figures = [
    { name = "f", printed = "1.45", recomputed = 1.45196 },
    { name = "c_in.z", printed = "13.8", recomputed = 13.7745 },
    { name = "c_in.y", printed = "12.7", recomputed = 12.6491 },
    { name = "c_in.x", printed = "14.5", recomputed = 14.5196 },
    { name = "c_in.in", printed = "10", recomputed = 10 },
    { name = "D", recomputed = 11.8078 },
]

[[example]]
id = "lecture5_slide24_branched_sizing"
source = "Logical Effort, Lecture 5, slide 24"
what = "the branched path of slide 17 sized for least delay, one unit of width per unit of capacitance"
kind = "path"
beta = 2
mu = 2
width_per_c = 1
stages = [
    { name = "1", n_series = 2, p_series = 1, p = 2, b = 2 },
    { name = "2", n_series = 2, p_series = 1, p = 2, b = 2 },
    { name = "3", n_series = 1, p_series = 2, p = 2 },
]
c_in = 4
c_out = 60
figures = [
    { name = "B", printed = "4", recomputed = 4 },
    { name = "F", printed = "177.8", recomputed = 177.778 },
    { name = "f", printed = "5.62", recomputed = 5.62288 },
    { name = "c_in.3", printed = "17.9", recomputed = 17.7845 },
    { name = "c_in.2", printed = "8.5", recomputed = 8.43433 },
    { name = "c_in.1", printed = "4", recomputed = 4 },
    { name = "wp.3", printed = "14.3", recomputed = 14.2276 },
    { name = "wp.2", printed = "4.25", recomputed = 4.21716 },
]

[[example]]
id = "lecture5_slide27_unequal_branches"
source = "Logical Effort, Lecture 5, slide 27"
what = "a NAND2 of input 1 feeding one inverter into 3 and two inverters into 3, both branches of equal delay, parasitic delay ignored"
kind = "branches"
g_nand = "4/3"
H1 = 3
H2 = 3
figures = [
    { name = "d_nand", printed = "2.35", recomputed = 2.35302 },
    { name = "d_inv", printed = "1.80", recomputed = 1.79632 },
]

[[example]]
id = "lecture5_slide29_and8_1_stage"
source = "Logical Effort, Lecture 5, slide 29"
what = "8-input AND as one 8-input NAND, beta = mu = 2, 3 W0 a unit of capacitance, into 100; no inverter after it (the slide prints no figure for one stage)"
kind = "path"
beta = 2
mu = 2
width_per_c = 3
stages = [{ name = "nand", n_series = 8, p_series = 1, p = 8 }]
c_in = 1
c_out = 100
n = 1
figures = [
    { name = "g.nand", printed = "10/3", recomputed = 3.33333 },
    { name = "F", printed = "333.3", recomputed = 333.333 },
    { name = "D", recomputed = 341.333 },
]

[[example]]
id = "lecture5_slide29_and8_2_stages"
source = "Logical Effort, Lecture 5, slide 29"
what = "8-input NAND and one inverter into 100"
kind = "path"
beta = 2
mu = 2
width_per_c = 3
stages = [{ name = "nand", n_series = 8, p_series = 1, p = 8 }]
c_in = 1
c_out = 100
n = 2
figures = [
    { name = "G", printed = "10/3", recomputed = 3.33333 },
    { name = "H", printed = "100", recomputed = 100 },
    { name = "F", printed = "333.3", recomputed = 333.333 },
    { name = "f", printed = "18.3", recomputed = 18.2574 },
    { name = "h.2", printed = "18.3", recomputed = 18.2574 },
    { name = "c_in.2", printed = "5.5", recomputed = 5.47723 },
    { name = "wp.2", printed = "11", recomputed = 10.9545 },
    { name = "h.nand", printed = "5.5", recomputed = 5.47723 },
    { name = "wp.nand", printed = "0.6", recomputed = 0.6 },
    { name = "effort_delay", printed = "36.6", recomputed = 36.5148 },
    { name = "P", printed = "9", recomputed = 9 },
    { name = "D", printed = "45.6", recomputed = 45.5148 },
]

[[example]]
id = "lecture5_slide29_and8_3_stages"
source = "Logical Effort, Lecture 5, slide 29"
what = "8-input NAND and two inverters into 100"
kind = "path"
beta = 2
mu = 2
stages = [{ name = "nand", n_series = 8, p_series = 1, p = 8 }]
c_in = 1
c_out = 100
n = 3
figures = [
    { name = "f", printed = "7", recomputed = 6.93361 },
    { name = "D", printed = "31", recomputed = 30.8008 },
]

[[example]]
id = "lecture5_slide29_and8_4_stages"
source = "Logical Effort, Lecture 5, slide 29"
what = "8-input NAND and three inverters into 100"
kind = "path"
beta = 2
mu = 2
stages = [{ name = "nand", n_series = 8, p_series = 1, p = 8 }]
c_in = 1
c_out = 100
n = 4
figures = [
    { name = "f", printed = "4.3", recomputed = 4.27287 },
    { name = "D", printed = "28.2", recomputed = 28.0915 },
]

[[example]]
id = "lecture5_slide29_and8_5_stages"
source = "Logical Effort, Lecture 5, slide 29"
what = "8-input NAND and four inverters into 100"
kind = "path"
beta = 2
mu = 2
stages = [{ name = "nand", n_series = 8, p_series = 1, p = 8 }]
c_in = 1
c_out = 100
n = 5
figures = [
    { name = "f", printed = "3.19", recomputed = 3.19577 },
    { name = "D", printed = "28", recomputed = 27.9789 },
]

[[example]]
id = "lecture5_slide29_and8_6_stages"
source = "Logical Effort, Lecture 5, slide 29"
what = "8-input NAND and five inverters into 100"
kind = "path"
beta = 2
mu = 2
stages = [{ name = "nand", n_series = 8, p_series = 1, p = 8 }]
c_in = 1
c_out = 100
n = 6
figures = [
    { name = "f", printed = "2.63", recomputed = 2.63318 },
    { name = "D", printed = "28.8", recomputed = 28.7991 },
]

[[example]]
id = "lecture5_slide29_stage_count"
source = "Logical Effort, Lecture 5, slide 29"
what = "best stage count of the 8-input AND's path effort with p_inv = 1 (the slide's optimal stage effort of 3.6)"
kind = "stage_count"
F = "1000/3"
p_inv = 1
figures = [
    { name = "rho", printed = "3.6", recomputed = 3.59112 },
    { name = "log4", recomputed = 4 },
    { name = "exact", recomputed = 4.54384 },
    { name = "best", recomputed = 5 },
]

[[example]]
id = "lecture5_slide31_and8_nand2_tree"
source = "Logical Effort, Lecture 5, slide 31"
what = "8-input AND as a tree of 2-input NANDs and inverters, G2 to G7, into 100"
kind = "path"
beta = 2
mu = 2
width_per_c = 3
stages = [
    { name = "G2", n_series = 2, p_series = 1, p = 2 },
    { name = "G3", n_series = 1, p_series = 1, p = 1 },
    { name = "G4", n_series = 2, p_series = 1, p = 2 },
    { name = "G5", n_series = 1, p_series = 1, p = 1 },
    { name = "G6", n_series = 2, p_series = 1, p = 2 },
    { name = "G7", n_series = 1, p_series = 1, p = 1 },
]
c_in = 1
c_out = 100
figures = [
    { name = "F", printed = "235", recomputed = 237.037 },
    { name = "f", printed = "2.48", recomputed = 2.48773 },
    { name = "effort_delay", printed = "14.88", recomputed = 14.9264 },
    { name = "D", printed = "23.88", recomputed = 23.9264 },
    { name = "c_in.G7", printed = "40", recomputed = 40.1973 },
    { name = "wp.G7", printed = "80", recomputed = 80.3947 },
    { name = "c_in.G6", printed = "21.5", recomputed = 21.5443 },
    { name = "wp.G6", printed = "32", recomputed = 32.3165 },
    { name = "c_in.G5", printed = "8.7", recomputed = 8.66025 },
    { name = "wp.G5", printed = "17.4", recomputed = 17.3205 },
    { name = "c_in.G4", printed = "4.7", recomputed = 4.64159 },
    { name = "wp.G4", printed = "7", recomputed = 6.96238 },
    { name = "c_in.G3", printed = "1.88", recomputed = 1.8658 },
    { name = "wp.G3", printed = "3.8", recomputed = 3.73159 },
    { name = "c_in.G2", printed = "1", recomputed = 1 },
    { name = "wp.G2", printed = "1.5", recomputed = 1.5 },
]

[[example]]
id = "lecture5_slide32_and8_nand4_tree"
source = "Logical Effort, Lecture 5, slide 32"
what = "8-input AND as 4-input NANDs, an inverter, a 2-input NAND and an inverter, G2 to G5, into 100"
kind = "path"
beta = 2
mu = 2
width_per_c = 3
stages = [
    { name = "G2", n_series = 4, p_series = 1, p = 4 },
    { name = "G3", n_series = 1, p_series = 1, p = 1 },
    { name = "G4", n_series = 2, p_series = 1, p = 2 },
    { name = "G5", n_series = 1, p_series = 1, p = 1 },
]
c_in = 1
c_out = 100
figures = [
    { name = "F", printed = "266", recomputed = 266.667 },
    { name = "f", printed = "4.04", recomputed = 4.04103 },
    { name = "P", printed = "8", recomputed = 8 },
    { name = "D", printed = "24.16", recomputed = 24.1641 },
    { name = "c_in.G5", printed = "24.75", recomputed = 24.7462 },
    { name = "wp.G5", printed = "50", recomputed = 49.4923 },
    { name = "c_in.G4", printed = "8.16", recomputed = 8.16497 },
    { name = "wp.G4", printed = "12.5", recomputed = 12.2474 },
    { name = "c_in.G3", printed = "2.02", recomputed = 2.02052 },
    { name = "wp.G3", printed = "4", recomputed = 4.04103 },
    { name = "c_in.G2", printed = "1", recomputed = 1 },
    { name = "wp.G2", printed = "1.0", recomputed = 1 },
]

[[example]]
id = "lecture5_slide33_and8_nor_form"
source = "Logical Effort, Lecture 5, slide 33"
what = "8-input AND as 2-input NANDs, a 2-input NOR, a 2-input NAND and an inverter, G2 to G5, into 100"
kind = "path"
beta = 2
mu = 2
width_per_c = 3
stages = [
    { name = "G2", n_series = 2, p_series = 1, p = 2 },
    { name = "G3", n_series = 1, p_series = 2, p = 2 },
    { name = "G4", n_series = 2, p_series = 1, p = 2 },
    { name = "G5", n_series = 1, p_series = 1, p = 1 },
]
c_in = 1
c_out = 100
figures = [
    { name = "F", printed = "296", recomputed = 296.296 },
    { name = "f", printed = "4.14", recomputed = 4.14889 },
    { name = "effort_delay", printed = "16.56", recomputed = 16.5955 },
    { name = "P", printed = "7", recomputed = 7 },
    { name = "D", printed = "23.6", recomputed = 23.5955 },
    { name = "c_in.G5", printed = "24.1", recomputed = 24.1029 },
    { name = "wp.G5", printed = "48", recomputed = 48.2057 },
    { name = "c_in.G4", printed = "7.76", recomputed = 7.74597 },
    { name = "wp.G4", printed = "11.6", recomputed = 11.619 },
    { name = "c_in.G3", printed = "3.125", recomputed = 3.11166 },
    { name = "wp.G3", printed = "7.5", recomputed = 7.468 },
    { name = "c_in.G2", printed = "1", recomputed = 1 },
    { name = "wp.G2", printed = "1.5", recomputed = 1.5 },
]

# CMOS Logic Circuit Design

[[example]]
id = "mattausch_slide9_inverter"
source = "CMOS Logic Circuit Design, Determination of Logical Efforts with Method a) (slide 9)"
what = "inverter, P 2 and N 1 in units of the least N width"
kind = "widths"
input = [2, 1]
pull_up = [2]
pull_down = [1]
figures = [{ name = "g", printed = "1", recomputed = 1 }]

[[example]]
id = "mattausch_slide9_nand2"
source = "CMOS Logic Circuit Design, Determination of Logical Efforts with Method a) (slide 9)"
what = "2-input NAND, P 2 and N 2"
kind = "widths"
input = [2, 2]
pull_up = [2]
pull_down = [2, 2]
figures = [{ name = "g", printed = "4/3", recomputed = 1.33333 }]

[[example]]
id = "mattausch_slide9_nor2"
source = "CMOS Logic Circuit Design, Determination of Logical Efforts with Method a) (slide 9)"
what = "2-input NOR, P 4 and N 1"
kind = "widths"
input = [4, 1]
pull_up = [4, 4]
pull_down = [1]
figures = [{ name = "g", printed = "5/3", recomputed = 1.66667 }]

# Logical Effort and Sizing a Path (asicpoint)

[[example]]
id = "asicpoint_gate_table_inverter"
source = "Logical Effort and Sizing a Path, Logical Effort Compares a Gate with an Inverter"
what = "inverter sized for unit drive, NMOS 1, PMOS 2"
kind = "widths"
input = [2, 1]
pull_up = [2]
pull_down = [1]
figures = [
    { name = "c_in", printed = "3", recomputed = 3 },
    { name = "g", printed = "1", recomputed = 1 },
]

[[example]]
id = "asicpoint_gate_table_nand2"
source = "Logical Effort and Sizing a Path, Logical Effort Compares a Gate with an Inverter"
what = "NAND2 sized for unit drive, NMOS 2 in series, PMOS 2"
kind = "widths"
input = [2, 2]
pull_up = [2]
pull_down = [2, 2]
figures = [
    { name = "c_in", printed = "4", recomputed = 4 },
    { name = "g", printed = "4/3", recomputed = 1.33333 },
]

[[example]]
id = "asicpoint_gate_table_nor2"
source = "Logical Effort and Sizing a Path, Logical Effort Compares a Gate with an Inverter"
what = "NOR2 sized for unit drive, NMOS 1, PMOS 4 in series"
kind = "widths"
input = [4, 1]
pull_up = [4, 4]
pull_down = [1]
figures = [
    { name = "c_in", printed = "5", recomputed = 5 },
    { name = "g", printed = "5/3", recomputed = 1.66667 },
]

[[example]]
id = "asicpoint_path_sized"
source = "Logical Effort and Sizing a Path, Path Effort and Equal Stage Effort"
what = "inverter, NAND2 that also drives two copies of the last inverter, inverter, into 16 times the input"
kind = "path"
beta = 2
mu = 2
stages = [
    { name = "1", n_series = 1, p_series = 1, p = 1 },
    { name = "2", n_series = 2, p_series = 1, p = 2, b = 3 },
    { name = "3", n_series = 1, p_series = 1, p = 1 },
]
c_in = 1
c_out = 16
figures = [
    { name = "G", printed = "4/3", recomputed = 1.33333 },
    { name = "B", printed = "3", recomputed = 3 },
    { name = "H", printed = "16", recomputed = 16 },
    { name = "F", printed = "64", recomputed = 64 },
    { name = "f", printed = "4", recomputed = 4 },
    { name = "P", printed = "4", recomputed = 4 },
    { name = "D", printed = "16", recomputed = 16 },
    { name = "c_in.2", printed = "4", recomputed = 4 },
    { name = "c_in.3", printed = "4", recomputed = 4 },
]

[[example]]
id = "asicpoint_path_unsized"
source = "Logical Effort and Sizing a Path, Size the Path With the Branch"
what = "the same path with every gate at unit size"
kind = "path"
beta = 2
mu = 2
stages = [
    { name = "1", n_series = 1, p_series = 1, p = 1 },
    { name = "2", n_series = 2, p_series = 1, p = 2, b = 3 },
    { name = "3", n_series = 1, p_series = 1, p = 1 },
]
c_in = [1, 1, 1]
c_out = 16
figures = [
    { name = "h.2", printed = "3", recomputed = 3 },
    { name = "h.3", printed = "16", recomputed = 16 },
    { name = "f.2", printed = "4", recomputed = 4 },
    { name = "d.1", printed = "2", recomputed = 2 },
    { name = "d.2", printed = "6", recomputed = 6 },
    { name = "d.3", printed = "17", recomputed = 17 },
    { name = "D", printed = "25", recomputed = 25 },
]

[[example]]
id = "asicpoint_load64_1_stage"
source = "Logical Effort and Sizing a Path, The Best Number of Stages"
what = "one unit inverter into 64 unit inverters"
kind = "path"
stages = [{ name = "1", g = 1, p = 1 }]
c_in = 1
c_out = 64
figures = [
    { name = "f", printed = "64", recomputed = 64 },
    { name = "D", printed = "65.0", recomputed = 65 },
]

[[example]]
id = "asicpoint_load64_2_stages"
source = "Logical Effort and Sizing a Path, The Best Number of Stages"
what = "two inverters into 64"
kind = "path"
stages = [{ name = "1", g = 1, p = 1 }, { name = "2", g = 1, p = 1 }]
c_in = 1
c_out = 64
figures = [
    { name = "c_in.2", printed = "8", recomputed = 8 },
    { name = "D", printed = "18.0", recomputed = 18 },
]

[[example]]
id = "asicpoint_load64_3_stages"
source = "Logical Effort and Sizing a Path, The Best Number of Stages"
what = "three inverters into 64"
kind = "path"
stages = [{ name = "1", g = 1, p = 1 }, { name = "2", g = 1, p = 1 }, { name = "3", g = 1, p = 1 }]
c_in = 1
c_out = 64
figures = [
    { name = "f", printed = "4", recomputed = 4 },
    { name = "c_in.2", printed = "4", recomputed = 4 },
    { name = "c_in.3", printed = "16", recomputed = 16 },
    { name = "D", printed = "15.0", recomputed = 15 },
]

[[example]]
id = "asicpoint_load64_4_stages"
source = "Logical Effort and Sizing a Path, The Best Number of Stages"
what = "four inverters into 64"
kind = "path"
stages = [
    { name = "1", g = 1, p = 1 },
    { name = "2", g = 1, p = 1 },
    { name = "3", g = 1, p = 1 },
    { name = "4", g = 1, p = 1 },
]
c_in = 1
c_out = 64
figures = [
    { name = "c_in.2", printed = "3", recomputed = 2.82843 },
    { name = "c_in.3", printed = "8", recomputed = 8 },
    { name = "c_in.4", printed = "23", recomputed = 22.6274 },
    { name = "D", printed = "15.3", recomputed = 15.3137 },
]

[[example]]
id = "asicpoint_load64_5_stages"
source = "Logical Effort and Sizing a Path, The Best Number of Stages"
what = "five inverters into 64"
kind = "path"
stages = [
    { name = "1", g = 1, p = 1 },
    { name = "2", g = 1, p = 1 },
    { name = "3", g = 1, p = 1 },
    { name = "4", g = 1, p = 1 },
    { name = "5", g = 1, p = 1 },
]
c_in = 1
c_out = 64
figures = [
    { name = "c_in.2", printed = "2", recomputed = 2.2974 },
    { name = "c_in.3", printed = "5", recomputed = 5.27803 },
    { name = "c_in.4", printed = "12", recomputed = 12.1257 },
    { name = "c_in.5", printed = "28", recomputed = 27.8576 },
    { name = "D", printed = "16.5", recomputed = 16.487 },
]

[[example]]
id = "asicpoint_load64_stage_count"
source = "Logical Effort and Sizing a Path, The Best Number of Stages"
what = "best count of inverters into 64 with p = 1"
kind = "stage_count"
F = 64
p_inv = 1
figures = [
    { name = "log4", recomputed = 3 },
    { name = "rho", recomputed = 3.59112 },
    { name = "exact", recomputed = 3.25303 },
    { name = "best", printed = "3", recomputed = 3 },
]

# worked material that no test recomputes, and why

[[not_recomputed]]
source = "Logical Effort, Lecture 5, slide 5"
what = "the complex gate (g_EDC = 21/12, g_A'B' = 30/12 against the inverter 9:3)"
why = "the widths of each device in its figure are not legible in the captured text, so only the printed fractions are there"

[[not_recomputed]]
source = "Logical Effort, Lecture 5, slides 26 and 28"
what = "the path effort estimate with equal-stage branches and the reconvergent path"
why = "no figure is printed"

[[not_recomputed]]
source = "CMOS Logic Circuit Design, Multi-stage Logic Path (slide 14) and Sensitivity of Mistakes in the Optimum N (slide 19)"
what = "the 4-stage path with FO = 5 and the 2.4 < rho < 6 band"
why = "the first is posed as a question with no figure, and the second is read off a plot that is not in the captured text"

[[not_recomputed]]
source = "Logical Effort and Sizing a Path, Check Yourself"
what = "the quiz on a load of 256, F of a path with G = 2, and F = 125 in three stages"
why = "the tutorial prints no answers"
