# ==============================================================================
# logic_cases.toml    Model parameters for the logic bench
# ==============================================================================

# These are test inputs written for the logic bench, not figures from a block
# simulation. The bench runs at no corner and simulates no blocks. Each case is
# raised far above 70 C so that packets come every few periods, and then into
# overload, where below stays high.

# ------------------------------------------------------------------------------
# Typical values, packets about every fifth period at 130 C
# ------------------------------------------------------------------------------

[[case]]
name                   = "typical_hot"
ENERGY_EV              = 0.307
I_DIV_25C_A            = 0.185e-9
C_F_F                  = 3.0e-12
SLOPE_GAIN             = 1.0
Q_PACKET_C             = 6.103515625e-13    # 20 nA for one period
OFFSET_V               = 0.0
V_D_LOW_V              = -0.3
V_D_HIGH_V             = 0.45
CLOCK_HZ               = 32768.0
TEMPERATURE_C          = 130.0
OVERLOAD_TEMPERATURE_C = 180.0
LIMIT                  = 3
RUN_PERIODS            = 2000
OVERLOAD_PERIODS       = 300

# ------------------------------------------------------------------------------
# Large comparator offset, bcs capacitors and a heavier packet
# ------------------------------------------------------------------------------

# An offset of 0.1 V puts v_d near -0.1 V between packets and leaves the
# window unclipped at 100 C.
[[case]]
name                   = "large_offset"
ENERGY_EV              = 0.307
I_DIV_25C_A            = 0.3e-9
C_F_F                  = 2.7e-12
SLOPE_GAIN             = 1.03
Q_PACKET_C             = 6.713867188e-13    # 22 nA for one period
OFFSET_V               = 0.1
V_D_LOW_V              = -0.3
V_D_HIGH_V             = 0.45
CLOCK_HZ               = 32768.0
TEMPERATURE_C          = 100.0
OVERLOAD_TEMPERATURE_C = 200.0
LIMIT                  = 0x1234
RUN_PERIODS            = 3000
OVERLOAD_PERIODS       = 300
