"""Behavioural model of Vinmode: tank frequency and loss per code, the
calibration counter and search, and the Leeson estimate of phase noise."""
