"""Veralo: SKY130 layout primitives and low-noise analog blocks"""
