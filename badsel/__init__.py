# ----------------------------------------------------------------------------
# __init__.py   Badsel measurement package
# ----------------------------------------------------------------------------
"""Readers and figures of merit for the Badsel phase shifter."""
