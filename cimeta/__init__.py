"""Cimeta, a transmission-gate standard-cell library for SKY130 on 3.33 um rows."""
