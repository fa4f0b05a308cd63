"""Barloop's own measurements: figures computed from the vectors that the benches in tb/ write.

Each module reads what its deck wrote into $SIGNOFF_DIR, prints its figures as "name = value" for the
sign-off, and exits non-zero when an input is missing, garbled or out of its valid range.
"""
