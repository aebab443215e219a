"""Ormsel loop model"""
