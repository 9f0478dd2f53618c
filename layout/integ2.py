#!/usr/bin/env python3
"""Integrator 2 layout: the integrator's parts, joined by layout/integrator.py"""

import integrator

if __name__ == "__main__":
    integrator.main("integ2")
