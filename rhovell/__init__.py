"""Rhovell SRAM macro tools"""
