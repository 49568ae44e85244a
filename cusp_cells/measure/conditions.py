# bench conditions shared by the decks' .param lines and the post scripts
LO_HZ = 2.44e9
RF_HZ = 2.45e9
IF_HZ = 10e6
LO_PEAK_V = 0.4
# The offset window opens before the samples have settled, which widens the mean +- 3 sigma bounds by 0.7 mV to
# 1.5 mV against settled runs (mixer notes, Offset window), and saves 40 % of the extracted offset runs.
OFFSET_START_S = 25e-9
OFFSET_PERIODS = 30
TWOTONE_HZ = (2.450e9, 2.4525e9)
TWOTONE_DBM = (-25.0, -30.0)
# one run: a window at -25 dBm after 150 ns, the step down at 550 ns, and two windows at -30 dBm after 50 ns more
TWOTONE_HIGH_S = (150e-9, 550e-9)
TWOTONE_STEP_S = 550e-9
TWOTONE_LOW_EARLIER_S = (600e-9, 1000e-9)
TWOTONE_LOW_LATER_S = (1000e-9, 1400e-9)
# three tones 5 MHz apart at the IF repeat every 200 ns, which also holds 488 LO periods
FLATNESS_HZ = (2.445e9, 2.450e9, 2.455e9)
FLATNESS_DBM = -30.0
FLATNESS_WINDOW_S = (50e-9, 250e-9)
RIPPLE_HZ = 10e6
RIPPLE_PEAK_V = 10e-3
RIPPLE_WINDOW_S = (100e-9, 200e-9)
