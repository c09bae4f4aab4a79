"""Measurement and search code for the timeslotcanceller macro."""
