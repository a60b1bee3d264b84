# Thermal voltage in the array bench

## Cause

The array bench prints the VG limit, which needs the thermal voltage at the run temperature. A voltage source with the value {8.617e-5*(temper + 273.15)} stopped ngspice with "Undefined parameter [temper]", because ngspice substitutes temper in resistor and capacitor values but not in source values.

## Fix

A bench current of 1 uA runs into a resistor of 1 Mohm times the thermal voltage, and the control script reads the voltage across it.
