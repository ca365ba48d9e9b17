# =============================================================================
# zc/truth.py  paper truth tables checked against cell models
# =============================================================================

import csv
import itertools
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

FIXTURES = Path(__file__).resolve().parents[1] / "tests" / "fixtures"
TABLES = tuple(range(1, 9))
INPUTS = ("A", "B", "CIN'")
OUTPUTS = ("SUM", "COUT'")
DECIMAL = "Decimal"
COMPILER = "iverilog"
RUNNER = "vvp"
CITED = re.compile(r"\bTable (\d+)\b")
SIMULATED = re.compile(r"^VECTOR (\S+) RESULT (\S+)$")
FINISHED = re.compile(r"^DONE (\d+)$")

# Each vector is held far longer than any specify delay of the cells, so the
# sampled outputs are settled whether or not the timing is annotated.
SETTLE_NS = 100


class TruthError(RuntimeError):
    pass


@dataclass
class Row:
    line: int
    values: dict

    @property
    def vector(self):
        return tuple(self.values[name] for name in INPUTS)


@dataclass
class Table:
    number: int
    path: Path
    columns: tuple
    rows: list


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple


@dataclass(frozen=True)
class Expectation:
    table: int
    row: int
    column: str
    vector: tuple
    port: str
    value: int


FA20C = Cell("zc_fa20c_1", ("A", "B", "CIN_N"), ("S", "COUT_N"))
XNXO2 = Cell("zc_xnxo2_1", ("A", "B"), ("X", "XN"))
CELLS = {cell.name: cell for cell in (FA20C, XNXO2)}
ADDER_PORTS = {"SUM": "S", "COUT'": "COUT_N"}


# -- Fixture tables ------------------------------------------------------------

def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TruthError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise TruthError(f"{path} does not begin with its comment line")
    cited = CITED.search(lines[0])
    if not cited:
        raise TruthError(f"{path} names no table in its comment line")

    body = [(number, line) for number, line in enumerate(lines[1:], 2) if line.strip()]
    if not body:
        raise TruthError(f"{path} has no header")
    columns = tuple(field.strip() for field in next(csv.reader([body[0][1]])))
    check_columns(path, columns)

    rows = []
    seen = {}
    for number, line in body[1:]:
        fields = [field.strip() for field in next(csv.reader([line]))]
        if len(fields) != len(columns):
            raise TruthError(f"{path} line {number} has {len(fields)} fields, the header has {len(columns)}")
        row = Row(number, dict(zip(columns, (read_value(path, number, column, field)
                                             for column, field in zip(columns, fields)))))
        if DECIMAL in columns:
            a, b, c = row.vector
            if row.values[DECIMAL] != 4 * a + 2 * b + c:
                raise TruthError(f"{path} line {number} gives Decimal {row.values[DECIMAL]} "
                                 f"for A B CIN' = {a}{b}{c}")
        if row.vector in seen:
            earlier = seen[row.vector]
            kind = "repeats" if earlier.values == row.values else "contradicts"
            raise TruthError(f"{path} line {number} {kind} line {earlier.line} "
                             f"for A B CIN' = {''.join(map(str, row.vector))}")
        seen[row.vector] = row
        rows.append(row)
    if not rows:
        raise TruthError(f"{path} holds no rows")
    return Table(int(cited.group(1)), path, columns, rows)


def check_columns(path, columns):
    if columns[:len(INPUTS)] != INPUTS:
        raise TruthError(f"{path} header {', '.join(columns)} does not begin with {', '.join(INPUTS)}")
    rest = columns[len(INPUTS):]
    unknown = [column for column in rest if column not in OUTPUTS + (DECIMAL,)]
    if unknown:
        raise TruthError(f"{path} has unknown column {unknown[0]}")
    if len(set(rest)) != len(rest):
        raise TruthError(f"{path} repeats a column")
    if not any(column in OUTPUTS for column in rest):
        raise TruthError(f"{path} has no output column")


def read_value(path, line, column, field):
    if column == DECIMAL:
        if not field.isdigit():
            raise TruthError(f"{path} line {line} has Decimal {field!r}, not a number")
        return int(field)
    if field not in ("0", "1"):
        raise TruthError(f"{path} line {line} has {column} {field!r}, not 0 or 1")
    return int(field)


def read_tables(directory=FIXTURES, numbers=TABLES):
    tables = []
    for number in numbers:
        table = read_table(Path(directory) / f"truth_table_{number}.csv")
        if table.number != number:
            raise TruthError(f"{table.path} is copied from Table {table.number}, not Table {number}")
        tables.append(table)
    return tables


# -- Expected outputs ----------------------------------------------------------

def adder_expectations(tables):
    for table in tables:
        for index, row in enumerate(table.rows, 1):
            for column in OUTPUTS:
                if column in table.columns:
                    yield Expectation(table.number, index, column, row.vector,
                                      ADDER_PORTS[column], row.values[column])


def xor_expectations(tables):
    # SUM is A XNOR B where CIN' is 0 (Table 2) and A XOR B where CIN' is 1
    # (Table 3), which is how the paper derives its XOR/XNOR module.
    by_number = {table.number: table for table in tables}
    for number, carry, port in ((2, 0, "XN"), (3, 1, "X")):
        table = by_number.get(number)
        if table is None:
            raise TruthError(f"{XNXO2.name} needs Table {number}")
        if "SUM" not in table.columns:
            raise TruthError(f"{table.path} has no SUM column")
        for index, row in enumerate(table.rows, 1):
            given = row.values["CIN'"]
            if given != carry:
                raise TruthError(f"{table.path} line {row.line} has CIN' {given}, "
                                 f"Table {number} holds only CIN' {carry}")
            yield Expectation(number, index, "SUM", row.vector[:2], port, row.values["SUM"])


def expectations(cell, tables):
    if cell == FA20C:
        expected = list(adder_expectations(tables))
    elif cell == XNXO2:
        expected = list(xor_expectations(tables))
    else:
        raise TruthError(f"no truth table is known for {cell.name}")

    # tables must agree with one another and leave no vector unchecked
    given = {}
    for item in expected:
        key = (item.port, item.vector)
        earlier = given.setdefault(key, item)
        if earlier.value != item.value:
            raise TruthError(f"Table {earlier.table} row {earlier.row} and Table {item.table} "
                             f"row {item.row} disagree on {item.port} at {describe(cell, item.vector)}")
    for port in cell.outputs:
        for vector in all_vectors(cell):
            if (port, vector) not in given:
                raise TruthError(f"no table row gives {port} of {cell.name} at {describe(cell, vector)}")
    return expected


def all_vectors(cell):
    return list(itertools.product((0, 1), repeat=len(cell.inputs)))


def describe(cell, vector):
    return " ".join(f"{name}={value}" for name, value in zip(cell.inputs, vector))


# -- Icarus run ----------------------------------------------------------------

def testbench(cell):
    width = len(cell.inputs)
    count = len(cell.outputs)
    pins = [f".{name}(vector[{width - 1 - i}])" for i, name in enumerate(cell.inputs)]
    pins += [f".{name}(result[{count - 1 - i}])" for i, name in enumerate(cell.outputs)]
    return f"""`timescale 1ns/1ps
module truth_tb;

	reg  [{width - 1}:0] vector;
	wire [{count - 1}:0] result;
	integer i;

	{cell.name} dut ({", ".join(pins)});

	initial begin
		for (i = 0; i < {2 ** width}; i = i + 1) begin
			vector = i;
			#{SETTLE_NS};
			$display("VECTOR %b RESULT %b", vector, result);
		end
		$display("DONE %0d", i);
		$finish(0);
	end

endmodule
"""


def read_results(cell, text):
    width = len(cell.inputs)
    count = len(cell.outputs)
    results = {}
    finished = None
    for line in text.splitlines():
        line = line.strip()
        if FINISHED.match(line):
            finished = int(FINISHED.match(line).group(1))
            continue
        found = SIMULATED.match(line)
        if not found:
            continue
        bits, outputs = found.groups()
        if len(bits) != width or set(bits) - set("01") or len(outputs) != count \
                or set(outputs.lower()) - set("01xz"):
            raise TruthError(f"garbled simulation line {line!r}")
        vector = tuple(int(bit) for bit in bits)
        if vector in results:
            raise TruthError(f"simulation gives {describe(cell, vector)} twice")
        results[vector] = dict(zip(cell.outputs, outputs.lower()))
    if finished != 2 ** width:
        raise TruthError(f"simulation of {cell.name} did not run to its end")
    missing = [vector for vector in all_vectors(cell) if vector not in results]
    if missing:
        raise TruthError(f"simulation of {cell.name} lacks {describe(cell, missing[0])}")
    return results


def simulate(cell, model, workdir, compiler=COMPILER, runner=RUNNER):
    model = Path(model)
    if not model.is_file():
        raise TruthError(f"{model} is missing")
    for tool in (compiler, runner):
        if shutil.which(tool) is None:
            raise TruthError(f"{tool} is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    bench = workdir / f"{cell.name}_truth_tb.v"
    bench.write_text(testbench(cell))
    image = workdir / f"{cell.name}_truth.vvp"

    done = subprocess.run([compiler, "-g2012", "-gspecify", "-o", str(image), str(bench), str(model)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise TruthError(f"{compiler} exited with {done.returncode} on {model}: "
                         f"{last_line(done.stdout + done.stderr)}")
    done = subprocess.run([runner, "-n", str(image)], capture_output=True, text=True, cwd=workdir)
    if done.returncode != 0:
        raise TruthError(f"{runner} exited with {done.returncode} on {model}: "
                         f"{last_line(done.stdout + done.stderr)}")
    return read_results(cell, done.stdout)


def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


# -- Comparison ----------------------------------------------------------------

def compare(cell, expected, results):
    mismatches = []
    for item in expected:
        got = results[item.vector][item.port]
        if got != str(item.value):
            mismatches.append(f"Table {item.table} row {item.row} ({describe(cell, item.vector)}): "
                              f"{item.column} is {item.value}, {cell.name} gives {item.port} {got}")
    return mismatches


def check_cell(cell, tables, model, workdir, compiler=COMPILER, runner=RUNNER):
    expected = expectations(cell, tables)
    results = simulate(cell, model, workdir, compiler, runner)
    return compare(cell, expected, results)
