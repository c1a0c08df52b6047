# Amplify deck without an operating point at slow_cold

## What was seen

After the core's halves were routed as mirror images and the CMFB's bottom-plate
switches were made weak, the stb bench at slow_cold found its first operating point
but failed in every analysis after it. Each `ac` run redoes the operating point, and
there dynamic and true gmin stepping failed and source stepping gave up, so every
loop reading and margin was missing. tt and fast_hot converged directly.

## Cause

At slow_cold the extracted core in the amplify deck converges only through source
stepping, even from the deck's starting guess. A wider starting guess (bias and
booster nodes at values between tt and slow_cold) did not change that. Source
stepping ran out of the default 100 iterations (itl1) in the later analyses.

## Fix

sim/amplify.sp sets itl1=1000. With it, stb converges in all 16 of its analyses at
slow_cold, and its margins read the same to the printed digit as in the run that
converged with the wider starting guess alone. amp_ac reads the same dc_gain at the
three corners as without the option (96.906 dB at slow_cold). The deck still needs
source stepping at slow_cold.
