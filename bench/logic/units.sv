// Time units of the testbenches
`timescale 1ns / 1ps
