"""Behavioural model of Commuta: noise folding, gain, ripple and residual offset, and the wake-up.

Its parameters come from short block simulations at the bench's corner (model.params). Every
failure is a meas.io.MeasError.
"""
