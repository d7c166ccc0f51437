"""Viotick measurement code"""
