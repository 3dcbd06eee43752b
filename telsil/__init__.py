"""Measurement and model code for the telsil clock."""
