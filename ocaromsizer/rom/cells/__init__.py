"""Periphery cells of the ROM macro"""
