"""TWILA logarithmic amplifier: production trim and bench measurements."""
