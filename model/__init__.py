# ==============================================================================
# model/__init__.py: real-number model, its runner and fit
# ==============================================================================
"""SystemVerilog stage, flash and converter models; run.py runs them, fit.py fits them."""
