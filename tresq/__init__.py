# -----------------------------------------------------------------------------
# __init__.py : TRESQ biquad model, synthesis and fit
# -----------------------------------------------------------------------------
"""Charge model of the TRESQ biquad, its capacitor synthesis and ring-down fit."""
