"""Hazpod lane: block measurements, code choice and the transistor read and write runs."""
