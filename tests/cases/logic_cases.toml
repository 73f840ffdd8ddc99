# ==============================================================================
# logic_cases.toml    Model parameters for the logic bench
# ==============================================================================

# These are test inputs written for the logic bench, not figures from a block
# simulation. The bench runs at no corner and simulates no blocks. Each case is
# raised far above 70 C so that packets come every few periods, and then into
# overload, where below stays high.
#
# Every case holds one energy select code, and the four cases hold the four
# codes. The model takes no code, so a case's currents follow the energy of
# its code only so that the packet rates differ.

# ------------------------------------------------------------------------------
# Typical values, packets about every fifth period at 130 C
# ------------------------------------------------------------------------------

[[case]]
name                   = "typical_hot"
I_DIV_M20_A            = 2.211604e-11      # 0.307 eV through 0.185 nA at 25 C
I_DIV_25_A             = 1.85e-10
I_DIV_70_A             = 8.865348e-10
Q_SNK_M20_C            = 6.103515625e-13    # 20 nA for one period
Q_SNK_25_C             = 6.103515625e-13
Q_SNK_70_C             = 6.103515625e-13
C_F_F                  = 3.0e-12
OTA_GAIN               = 1000.0
OFFSET_V               = 0.0
V_D_LOW_V              = -0.3
V_D_HIGH_V             = 0.45
CLOCK_HZ               = 32768.0
TEMPERATURE_C          = 130.0
OVERLOAD_TEMPERATURE_C = 180.0
LIMIT                  = 3
RUN_PERIODS            = 2000
OVERLOAD_PERIODS       = 300
EA_SEL                 = 0
SELECT_WALK            = false

# ------------------------------------------------------------------------------
# Large comparator offset, bcs capacitors and a heavier packet, reserved code
# ------------------------------------------------------------------------------

# An offset of 0.1 V puts v_d near -0.1 V between packets and leaves the
# window unclipped at 100 C.
[[case]]
name                   = "large_offset"
I_DIV_M20_A            = 3.586385e-11      # 0.307 eV through 0.3 nA at 25 C
I_DIV_25_A             = 3.0e-10
I_DIV_70_A             = 1.437624e-09
Q_SNK_M20_C            = 6.5e-13
Q_SNK_25_C             = 6.713867188e-13    # 22 nA for one period
Q_SNK_70_C             = 6.9e-13
C_F_F                  = 2.7e-12
OTA_GAIN               = 300.0
OFFSET_V               = 0.1
V_D_LOW_V              = -0.3
V_D_HIGH_V             = 0.45
CLOCK_HZ               = 32768.0
TEMPERATURE_C          = 100.0
OVERLOAD_TEMPERATURE_C = 200.0
LIMIT                  = 0x1234
RUN_PERIODS            = 3000
OVERLOAD_PERIODS       = 300
EA_SEL                 = 3
SELECT_WALK            = false

# ------------------------------------------------------------------------------
# Low energy setting, and every write of ea_sel under reset
# ------------------------------------------------------------------------------

# The walk writes every code after every other code while rst_n is low and
# ends at this case's code before the release.
[[case]]
name                   = "low_energy"
I_DIV_M20_A            = 6.730358e-11      # 0.15 eV through 0.19 nA at 25 C
I_DIV_25_A             = 1.9e-10
I_DIV_70_A             = 4.085613e-10
Q_SNK_M20_C            = 6.103515625e-13    # 20 nA for one period
Q_SNK_25_C             = 6.103515625e-13
Q_SNK_70_C             = 6.103515625e-13
C_F_F                  = 3.0e-12
OTA_GAIN               = 1000.0
OFFSET_V               = 0.0
V_D_LOW_V              = -0.3
V_D_HIGH_V             = 0.45
CLOCK_HZ               = 32768.0
TEMPERATURE_C          = 200.0             # a packet about every 12 periods
OVERLOAD_TEMPERATURE_C = 600.0             # 8.9 nA, past the loop's 6.7 nA
LIMIT                  = 2
RUN_PERIODS            = 2000
OVERLOAD_PERIODS       = 300
EA_SEL                 = 1
SELECT_WALK            = true

# ------------------------------------------------------------------------------
# High energy setting
# ------------------------------------------------------------------------------

[[case]]
name                   = "high_energy"
I_DIV_M20_A            = 8.445147e-12      # 0.45 eV through 0.19 nA at 25 C
I_DIV_25_A             = 1.9e-10
I_DIV_70_A             = 1.889141e-09
Q_SNK_M20_C            = 6.103515625e-13    # 20 nA for one period
Q_SNK_25_C             = 6.103515625e-13
Q_SNK_70_C             = 6.103515625e-13
C_F_F                  = 3.0e-12
OTA_GAIN               = 1000.0
OFFSET_V               = 0.0
V_D_LOW_V              = -0.3
V_D_HIGH_V             = 0.45
CLOCK_HZ               = 32768.0
TEMPERATURE_C          = 80.0              # a packet about every 7 periods
OVERLOAD_TEMPERATURE_C = 150.0
LIMIT                  = 0xfffe
RUN_PERIODS            = 2000
OVERLOAD_PERIODS       = 300
EA_SEL                 = 2
SELECT_WALK            = false
