"""The squarer's loop equations in symbolic form and as numeric functions."""

import math

import sympy

iin, ib = sympy.symbols("I_in I_B", real=True)
ib_positive = sympy.Symbol("I_B", positive=True)

# exact loop solutions
EQ8 = -sympy.Rational(1, 2) * iin + sympy.Rational(1, 2) * sympy.sqrt(iin**2 + 4 * ib**2)
EQ14 = sympy.Rational(1, 2) * iin + sympy.Rational(1, 2) * sympy.sqrt(iin**2 + 4 * ib**2)

# series form of the squarer output
EQ16 = iin**2 / (4 * ib)


# filter, capacitor, time constant and error
iout, xi, vt, cap, fmin, ripple, n, margin = sympy.symbols("I_out xi V_T C f_min r_pp N margin", positive=True)
irms = sympy.Symbol("I_rms,max", positive=True)
EQ16_FILTER = iout / (xi * vt * cap)
EQ17 = 5 * irms / (xi * vt * 2 * sympy.pi * fmin)
ceq17 = sympy.Symbol("C_eq17", positive=True)
CAPACITOR = sympy.Mul(ceq17, sympy.Pow(5 * ripple * n, -1, evaluate=False), margin, evaluate=False)
irms_input = sympy.Symbol("I_rms", positive=True)
TAU = n * xi * vt * cap / (2 * irms_input)
drain, gate = sympy.Function("I_D"), sympy.Symbol("V_GS")
SLOPE = 1 / (vt * sympy.Derivative(sympy.log(drain(gate)), gate))
irms_theory, irms_sim = sympy.Symbol("I_rms,theory", positive=True), sympy.Symbol("I_rms,sim", positive=True)
EQ28 = (irms_theory - irms_sim) / irms_theory


def series_of_sum(order=3):
    """Taylor series of eq. 8 plus eq. 14 minus 2 IB about Iin = 0, with IB taken positive."""
    expression = (EQ8 + EQ14 - 2 * ib).subs(ib, ib_positive)
    return sympy.series(expression, iin, 0, order).removeO().subs(ib_positive, ib)


def i2(current_in, bias):
    return -current_in / 2 + math.sqrt(current_in**2 + 4 * bias**2) / 2


def i5(current_in, bias):
    return current_in / 2 + math.sqrt(current_in**2 + 4 * bias**2) / 2


def i4(current_in, bias):
    return current_in + i2(current_in, bias)


def square_series(current_in, bias):
    return current_in**2 / (4 * bias)


def within_input_limit(current_in, bias):
    """Eq. 11 of the squarer section: -2 IB <= Iin <= 2 IB."""
    return -2 * bias <= current_in <= 2 * bias


def text(expression):
    return sympy.sstr(expression)
