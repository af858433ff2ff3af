"""Behavioural model of the fermdac stage"""
