"""Hazpod channel logic bench"""
