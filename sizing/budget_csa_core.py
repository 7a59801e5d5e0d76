# =============================================================================
# budget_csa_core.py   device budget of the core level
# =============================================================================

# The core level holds only CF, CTEST and the two blocks.
DEVICES = []
