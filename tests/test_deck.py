import pytest

from bench.deck import REGISTER, lg_code, lg_offset

DEFINITION = "    localparam logic [3:0] LG_OFFSET = 4'd{};  // LG's code above the written one\n"


def register(tmp_path, *lines):
    path = tmp_path / "lna_ctrl.sv"
    path.write_text("module lna_ctrl;\n" + "".join(lines) + "endmodule\n")
    return path


# OFFSET FROM THE RTL

def test_offset_of_the_register():
    offset = lg_offset()
    assert 0 <= offset <= 15
    assert f"LG_OFFSET = 4'd{offset};" in REGISTER.read_text()


def test_offset_of_a_given_file(tmp_path):
    assert lg_offset(register(tmp_path, DEFINITION.format(7))) == 7


def test_no_definition_raises(tmp_path):
    path = register(tmp_path, "    // LG_OFFSET is set elsewhere\n")
    with pytest.raises(ValueError):
        lg_offset(path)


def test_two_definitions_raise(tmp_path):
    path = register(tmp_path, DEFINITION.format(5), DEFINITION.format(3))
    with pytest.raises(ValueError):
        lg_offset(path)


# CODE IN LG

@pytest.mark.parametrize("code, offset, expected", [(8, 5, 13), (10, 5, 15), (11, 5, 15), (15, 5, 15),
                                                    (15, 15, 15), (0, 15, 15), (1, 14, 15), (0, 3, 3)])
def test_code_saturates_at_15(code, offset, expected):
    assert lg_code(code, offset) == expected


def test_offset_zero_gives_the_written_code():
    assert [lg_code(code, 0) for code in range(16)] == list(range(16))
