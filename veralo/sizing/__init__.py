"""OTA sizing"""
