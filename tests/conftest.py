"""Shared test set-up."""

import pytest

from vantil.cells import CELLS, EDGES


@pytest.fixture(params=sorted([*CELLS, *EDGES]))
def cell_name(request):
    return request.param
