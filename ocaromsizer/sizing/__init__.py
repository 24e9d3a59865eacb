"""Sizing engine"""
