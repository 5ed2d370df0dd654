"""Behavioural model of the cyclic converter and its radix calibration."""
