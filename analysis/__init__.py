"""Prindel measurement code"""
