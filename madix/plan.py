LO_HZ = {1: 3.432e9, 2: 3.96e9, 3: 4.488e9}
IF_TONES_HZ = (20e6, 64e6, 136e6, 212e6, 264e6)

# the gain window starts 40 ns after the lo, where the gain reads within 0.0001 dB of a start at 100 ns
# (design notes, Simulation time)
SETTLE_S = 40e-9
WINDOW_S = 250e-9

# return-loss tones 60 MHz apart, so that neither the lo nor the image of a tone about it falls on a tone
MATCH_TONES_HZ = tuple(3.1e9 + 60e6 * k for k in range(31))
MATCH_SETTLE_S = 30e-9
MATCH_WINDOW_S = 50e-9

# lo and rf start this long after the supply ramp ends
STARTUP_QUIET_S = 50e-9

ISOLATION_SETTLE_S = 30e-9
ISOLATION_WINDOW_S = 50e-9
# rf tone 140 MHz above the lo, on the window's 20 MHz grid and clear of every lo harmonic
ISOLATION_RF_HZ = 4.1e9
# lo power available from its source
ISOLATION_LO_DBM = 0.0

RIPPLE_HZ = 1e6
RIPPLE_V = 0.01
RIPPLE_IF_HZ = 100e6
RIPPLE_SETTLE_S = 100e-9
RIPPLE_WINDOW_S = 1e-6

REFERENCE_OHM = 100.0

# power-down: supply current and pair oxide voltage with the lo running, and the gain once en has risen
POWERDOWN_SETTLE_S = 30e-9
POWERDOWN_WINDOW_S = 50e-9
ENABLE_EDGE_S = 50e-9
WAKEUP_DELAY_S = 1e-6
# the run with en high throughout keeps its gain window at 100 to 350 ns
WAKEUP_SETTLE_S = 100e-9
# each wake-up run goes at 100 ps up to 3 ns before its window, with truncation control relaxed so that it never
# cuts the step (design notes, Wake-up bench at a coarse step)
WAKEUP_COARSE_STEP_S = 100e-12
WAKEUP_COARSE_TRTOL = 200
WAKEUP_LEAD_S = 3e-9

# madix_iq: image rejection and lo-to-if isolation from one window, every tone on its 20 MHz grid
IQ_SETTLE_S = 100e-9
IQ_WINDOW_S = 50e-9
IQ_IF_TONES_HZ = (20e6, 60e6, 140e6, 200e6, 260e6)
