import pytest

from conftest import CASES
from umtess.rules import DEFAULT_TABLE, RuleError, load_rules

RULES = CASES / "rules"


def test_project_table_loads():
    rules = load_rules()
    assert rules["poly.1a"] == 0.15
    assert rules.area("li.6") == 0.0561
    assert rules.layer("li1", "pin") == (67, 16)
    assert rules.template.height == 2.38
    assert rules.template.site == "umtess_7t"


def test_minimal_case_loads():
    rules = load_rules(RULES / "minimal.toml")
    assert rules["poly.1a"] == 0.15


def test_missing_rule_names_key_and_file():
    rules = load_rules(RULES / "minimal.toml")
    with pytest.raises(RuleError, match=r"minimal\.toml: rules\.licon\.11: missing"):
        rules["licon.11"]


def test_missing_layer_purpose_names_key():
    rules = load_rules(RULES / "minimal.toml")
    with pytest.raises(RuleError, match=r"layers\.poly\.pin: missing"):
        rules.layer("poly", "pin")


def test_missing_template_key():
    with pytest.raises(RuleError, match=r"missing_template_key\.toml: template\.height: missing"):
        load_rules(RULES / "missing_template_key.toml")


def test_wrong_unit():
    with pytest.raises(RuleError, match=r"wrong_unit\.toml: rules\.poly\.1a\.unit: .*'nm'"):
        load_rules(RULES / "wrong_unit.toml")


def test_area_rule_read_as_length_fails():
    rules = load_rules(RULES / "area_as_length.toml")
    with pytest.raises(RuleError, match=r"rules\.poly\.1a\.unit: is 'um2' where 'um' is used"):
        rules["poly.1a"]


def test_length_rule_read_as_area_fails():
    rules = load_rules(RULES / "minimal.toml")
    with pytest.raises(RuleError, match=r"rules\.poly\.1a\.unit: is 'um' where 'um2' is used"):
        rules.area("poly.1a")


def test_wrong_type():
    with pytest.raises(RuleError, match=r"wrong_type\.toml: rules\.poly\.1a\.value: must be a number"):
        load_rules(RULES / "wrong_type.toml")


def test_bad_layer_pair():
    with pytest.raises(RuleError, match=r"bad_layer\.toml: layers\.poly\.drawing"):
        load_rules(RULES / "bad_layer.toml")


def test_garbled_file():
    with pytest.raises(RuleError, match=r"garbled\.toml: \(file\): is not valid TOML"):
        load_rules(RULES / "garbled.toml")


def test_missing_file(tmp_path):
    with pytest.raises(RuleError, match=r"nothere\.toml: \(file\): cannot be read"):
        load_rules(tmp_path / "nothere.toml")


def test_every_rule_has_its_unit_and_a_reason():
    import tomllib
    data = tomllib.loads(DEFAULT_TABLE.read_text())
    for name, entry in data["rules"].items():
        assert entry["unit"] in ("um", "um2"), name
        assert entry.get("about"), name
