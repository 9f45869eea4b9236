import pytest

from madix.errors import MeasurementError
from madix.startup import unnamed


@pytest.mark.parametrize("node", ["xdut.xbias.a_123_n456#", "xdut.xlo.net_n3_395_0", "xdut.xif.a_61_75#"])
def test_unlabelled_net_of_a_listed_cell_fails(node):
    with pytest.raises(MeasurementError):
        unnamed(node)


@pytest.mark.parametrize("node", ["xdut.xbias.pgate", "xdut.xlo.tail_gate", "xdut.xctrl.net2",
                                  "xdut.xctrl.x_1_.a_61_75#", "xdut.xcore.x1.x0.rb", "ifp"])
def test_named_and_kit_cell_nodes_pass(node):
    unnamed(node)
