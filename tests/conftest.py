"""Shared test set-up."""

import pytest

from vantil.cells import CELLS


@pytest.fixture(params=sorted(CELLS))
def cell_name(request):
    return request.param
