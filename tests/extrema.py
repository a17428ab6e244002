# Unit test of one extremum of the project's Python checks, as
# tests/extrema.tcl is of its Tcl ones: the function run on the
# candidates a case gives (tests/cases/extrema/*.case), the answer against
# the one the case states. The function is read out of its script and
# compiled alone: nothing of the script runs and nothing it imports is
# needed.
#
#   $PYTHON_EXE tests/extrema.py NAME WANT ARG...
#
# NAME and its ARGs (JSON):
#   cover HOLES Y REACH   cover (tests/cell_geometry.py): how far a rail's
#                         Metal1 covers a band below and above Y, given the
#                         [bottom, top] of each hole, up to REACH
# WANT: the answer, as JSON. Prints "NAME: GOT (want WANT)". Exit 0: GOT
# is WANT; 1: it is not; 2: could not run.
import ast
import json
import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
FUNCTIONS = {"cover": ("tests/cell_geometry.py", 3)}


def cannot(msg):
    print("could not run: %s" % msg)
    sys.exit(2)


def load(path, name):
    """Function NAME of the script PATH, without running the script."""
    with open(os.path.join(ROOT, path)) as f:
        tree = ast.parse(f.read(), path)
    found = [n for n in tree.body if isinstance(n, ast.FunctionDef) and n.name == name]
    if len(found) != 1:
        cannot("%s: %d functions %s, want one" % (path, len(found), name))
    space = {}
    exec(compile(ast.Module(body=found, type_ignores=[]), path, "exec"), space)
    return space[name]


def main(argv):
    if len(argv) < 2 or argv[0] not in FUNCTIONS:
        cannot("usage: tests/extrema.py NAME WANT ARG..., NAME one of %s" % ", ".join(FUNCTIONS))
    name, want, args = argv[0], argv[1], argv[2:]
    path, n = FUNCTIONS[name]
    if len(args) != n:
        cannot("%s takes %d arguments, not %d" % (name, n, len(args)))
    try:
        want = json.loads(want)
        args = [json.loads(a) for a in args]
    except ValueError as e:
        cannot("not JSON: %s" % e)
    got = load(path, name)(*args)
    got = json.loads(json.dumps(got))
    print("%s: %s (want %s)" % (name, json.dumps(got), json.dumps(want)))
    if got != want:
        print("FAIL: %s gave %s, want %s" % (name, json.dumps(got), json.dumps(want)))
        return 1
    print("ok: %s gives %s" % (name, json.dumps(want)))
    return 0


sys.exit(main(sys.argv[1:]))
