# ==============================================================================
# mismatch.py  Step sigma of one fine unit
# ==============================================================================

# 64 units under the kit's mismatch at tt (design review, row R39), rewritten by make units from the units bench
UNIT_STEP_SIGMA = 0.0166
