"""Behavioural model of the converter."""
