"""Shared test fixtures"""

import klayout.db as kdb
import pytest


@pytest.fixture
def layout():
    drawing = kdb.Layout()
    drawing.dbu = 0.001
    return drawing
