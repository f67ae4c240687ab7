#!/usr/bin/env bash
# VCO bench: band table and drift after lock
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${SIGNOFF_CORNER:?run through signoff sim or signoff run}
process=${SIGNOFF_PROCESS:?}
vdd=${SIGNOFF_VDD:?}
temp=${SIGNOFF_TEMP:?}
run=${SIGNOFF_DIR:?}
meas=$root/build/meas

# code plan
fine_codes=(0 128 255)
# The first step of each transient starts 1 ns in, because the ring runs 0.2 to 0.4% fast
# for about a nanosecond after en rises (0.18% at band 28 and 0.27% at band 0 from 0.6 ns, at tt).
lead=1e-9
settle=0.1e-9
# A step holds the settling time and 1.3 periods at the slowest temperature and supply of the
# process, so each step has a whole period of one of the four clock phases.
case $process in
  ss) slow_band0=0.52e-9; slow_band31=0.28e-9 ;;
  tt) slow_band0=0.42e-9; slow_band31=0.22e-9 ;;
  ff) slow_band0=0.34e-9; slow_band31=0.20e-9 ;;
  *) echo "vco: no step plan for process $process" >&2; exit 1 ;;
esac
edge=10e-12

for tool in vco_bands vco_drift; do
  [ -x "$meas/$tool" ] || { echo "vco: $meas/$tool is missing, run make first" >&2; exit 1; }
done
cd "$run"
echo "vco: corner $corner ($process, $vdd V, $temp C)" >&2

# header at another temperature and supply
# The drift decks run outside the corner, so they take signoff's header with only .temp and vdd changed.
header_at() {
  local name=$1 at_temp=$2 at_vdd=$3
  [ "$(grep -c '^\.temp ' "$SIGNOFF_HEADER")" = 1 ] && [ "$(grep -c '^\.param vdd=' "$SIGNOFF_HEADER")" = 1 ] \
    || { echo "vco: header has no single .temp and .param vdd line" >&2; exit 1; }
  sed -e "s/^\.temp .*/.temp $at_temp/" -e "s/^\.param vdd=.*/.param vdd=$at_vdd/" "$SIGNOFF_HEADER" > "$name"
}

# steps over bands for one fine code
# A change of band bit 3 or 4 dips vring for about 0.4 ns, so the measurement starts later
# after one. Every fine code runs as its own transient from t = 0, because a fine code step
# disturbs vlsb in the fine DAC, which recovers with a time constant of about 1.6 ns. The
# lowest code steps by the process plan. A higher code runs faster in every band, so its step
# holds 1.3 of the periods that the code below it measured in the same band. The band changes
# are written to NAME.changes.
write_steps() {
  local name=$1 first=$2 last=$3 code=$4 periods=${5:-}
  awk -v l=$lead -v settle=$settle -v p0=$slow_band0 -v p31=$slow_band31 -v first=$first -v last=$last \
      -v code="$code" -v changes="$name.changes" -v periods="$periods" '
    BEGIN {
      if (periods != "") {
        while ((getline line < periods) > 0) { split(line, field, " "); period[field[1]] = field[2] }
        close(periods)
      }
      t = l
      for (b = first; b <= last; b++) {
        extra = 0
        if (b > first && int(b / 8) != int((b - 1) / 8))
          extra = 0.35e-9
        else if (b > first && int(b / 4) != int((b - 1) / 4))
          extra = 0.1e-9
        slowest = (b in period) ? period[b] : p0 + (p31 - p0) * b / 31
        length_s = settle + 1.3 * slowest
        printf "%.6e %d\n", t, b > changes
        printf "%.6e %.6e %d %d\n", t + extra, t + extra + length_s, b, code
        t += extra + length_s
      }
    }' > "$name.steps"
}

# period of every step of one run, from rising crossings of VDD/2 as vco_bands times them
step_periods() {
  local name=$1 deck_vdd=$2
  awk -v half="$(awk -v v="$deck_vdd" 'BEGIN { print v / 2 }')" -v settle=$settle '
    NR == FNR { from[FNR] = $1 + settle; to[FNR] = $2; band[FNR] = $3; steps = FNR; next }
    FNR == 1 { for (i = 1; i <= NF; i++) if ($i ~ /^v\(ck/) { clocks++; column[clocks] = i; step[clocks] = 1 }; next }
    {
      for (c = 1; c <= clocks; c++) {
        x = $(column[c])
        if (FNR > 2 && last[c] < half && x >= half) {
          at = last_t + (half - last[c]) / (x - last[c]) * ($1 - last_t)
          while (step[c] <= steps && at > to[step[c]]) step[c]++
          j = step[c]
          if (j <= steps && at >= from[j]) {
            if ((j, c) in previous) { span[j] += at - previous[j, c]; periods[j]++ }
            previous[j, c] = at
          }
        }
        last[c] = x
      }
      last_t = $1
    }
    END {
      for (j = 1; j <= steps; j++) {
        if (!periods[j]) { print "vco: no clock has two rising crossings in the step of band " band[j] > "/dev/stderr"; exit 1 }
        printf "%d %.6e\n", band[j], span[j] / periods[j]
      }
    }' "$name.steps" "$name.txt"
}

# band bits as sources with real edges into 1 kohm, fine bits held
write_codes() {
  local changes=$1 out=$2 fine=$3
  awk -v edge=$edge -v fine="$fine" '
    function level(code, bit) { return int(code / 2 ^ bit) % 2 }
    { start[NR] = $1; band[NR] = $2; n = NR }
    END {
      for (bit = 0; bit < 5; bit++) {
        old = level(band[1], bit)
        line = sprintf("Vb%d b%ds 0 PWL(0 %s", bit, bit, old ? "{vdd}" : "0")
        for (k = 2; k <= n; k++) {
          value = level(band[k], bit)
          if (value != old) {
            line = line sprintf("\n+ %.6e %s %.6e %s", start[k], old ? "{vdd}" : "0", start[k] + edge, value ? "{vdd}" : "0")
            old = value
          }
        }
        print line ")"
        printf "Rb%d b%ds b%d 1k\n", bit, bit, bit
      }
      for (bit = 0; bit < 8; bit++) {
        printf "Vc%d c%ds 0 %s\n", bit, bit, level(fine, bit) ? "{vdd}" : "0"
        printf "Rc%d c%ds c%d 1k\n", bit, bit, bit
      }
    }' "$changes" > "$out"
}

# deck of the vco as the lane drives and loads it, at one fine code
write_deck() {
  local name=$1 header=$2 code=$3 stop
  stop=$(awk 'END { printf "%.4e", $2 }' "$name.steps")
  write_codes "$name.changes" "$name.codes" "$code"
  cat > "$name.sp" <<DECK
* vco band steps, $name
.include $header
.include $SIGNOFF_NETLIST
.include $name.codes

* supplies and the vbc stand-in of the bias block
Vvco vvco 0 {vdd}
Vaux vaux 0 {vdd}
Iref vaux vbc 5u
Nref vbc vbc 0 0 nmos_lvt l=20n nfin=1
Cvbc vbc 0 {1p*cscale}

* charge pump idle in the tracking gear, as after the preamble
Vup0 up0 0 0
Vdn0 dn0 0 0
Vup1 up1 0 0
Vdn1 dn1 0 0
Vgear gear 0 0
Xcp up0 dn0 up1 dn1 gear vbc iprop vvco 0 cp

* ring, fine DAC and clock buffer with the slicer clock loads
Ven en 0 PWL(0 0 50p 0 70p {vdd})
Venerr en_err 0 0
Xdac c0 c1 c2 c3 c4 c5 c6 c7 vbc ifine vvco 0 idac
Xvco en b0 b1 b2 b3 b4 ifine iprop ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vbc vvco 0 vco
Xbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 en_err ck0 ck90 ck180 ck270 ck_err en vvco 0 clkbuf
$(for n in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ifine iprop; do echo "Cw_$n $n 0 {0.15f*cscale}"; done)
Cl_ck0 ck0 0 8f
Cl_ck90 ck90 0 8f
Cl_ck180 ck180 0 8f
Cl_ck270 ck270 0 8f
Cl_ck_err ck_err 0 3f

.options method=gear reltol=1e-3 rshunt=1e9
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ck0) v(ck90) v(ck180) v(ck270)
tran 1p $stop 0 3p
wrdata $name.txt v(ck0) v(ck90) v(ck180) v(ck270)
rusage
.endc
.end
DECK
}

# run one deck and check its log
simulate() {
  local name=$1
  local TIMEFORMAT='%U %S'
  { time ngspice -b "$name.sp" > "$name.log" 2>&1; } 2> "$name.time" \
    || { echo "vco: ngspice failed on $name" >&2; tail -20 "$name.log" >&2; exit 1; }
  if grep -q -i -E "aborted|timestep too small|error" "$name.log"; then
    echo "vco: ngspice reported a failure in $name" >&2; grep -i -E "aborted|too small|error" "$name.log" | cut -c 1-200 | head >&2; exit 1
  fi
  # A singular matrix met in gmin or source stepping is only a warning when a later stepping
  # completes. The supply deck at ff_cold converges only in source stepping.
  awk '/singular matrix/ { open = 1 } /stepping completed/ { open = 0 } END { exit open }' "$name.log" \
    || { echo "vco: singular matrix in $name without a completed stepping after it" >&2; exit 1; }
  [ -s "$name.txt" ] || { echo "vco: $name wrote no waveform" >&2; exit 1; }
  awk '{ print $1 + $2 }' "$name.time" > "$name.cpu"
  echo "vco: $name took $(cat "$name.cpu") CPU s" >&2
}

# one fine code of a deck over bands FIRST to LAST
# Its windows follow the periods of PERIODS where it has the band, and the process plan elsewhere.
run_code() {
  local name=$1 header=$2 deck_vdd=$3 code=$4 first=$5 last=$6 periods=${7:-}
  write_steps "$name.f$code" "$first" "$last" "$code" $periods
  write_deck "$name.f$code" "$header" "$code"
  simulate "$name.f$code"
  step_periods "$name.f$code" "$deck_vdd" > "$name.f$code.periods" || exit 1
  echo "$code" >> "$name.codes_run"
}

# CPU time of every run of one deck
deck_cpu() {
  local name=$1
  sed "s/.*/$name.f&.cpu/" "$name.codes_run" | xargs cat | awk '{ s += $1 } END { print s }' > "$name.cpu"
  echo "vco: $name took $(cat "$name.cpu") CPU s" >&2
}

# step one deck through its bands at every fine code, lowest code first
# The middle code steps from FIRST to LAST. The lowest and highest codes step only over the
# bands whose fine range is read (OUTER_FIRST to OUTER_LAST, all by default, none if empty),
# because a band that only serves to choose the band nearest 4 GHz needs its middle code alone.
run_deck() {
  local name=$1 header=$2 deck_vdd=$3 first=$4 last=$5 outer_first=${6-$4} outer_last=${7-$5}
  local code from to periods=
  rm -f "$name.codes_run"
  for code in "${fine_codes[@]}"; do
    from=$first to=$last
    [ "$code" = "${fine_codes[1]}" ] || { from=$outer_first to=$outer_last; }
    [ -n "$from" ] || continue
    run_code "$name" "$header" "$deck_vdd" "$code" "$from" "$to" $periods
    periods=$name.f$code.periods
  done
  deck_cpu "$name"
}

# measure one deck into a band table
table() {
  local name=$1
  local waves steps ran
  mapfile -t ran < "$name.codes_run"
  waves=$(printf "$name.f%s.txt," "${ran[@]}")
  steps=$(printf "$name.f%s.steps," "${ran[@]}")
  "$meas/vco_bands" --wave "${waves%,}" --clocks 'v(ck0),v(ck90),v(ck180),v(ck270)' --threshold "$(awk -v v="$2" 'BEGIN { print v / 2 }')" \
    --steps "${steps%,}" --settle "$settle" --fine-codes "$(IFS=,; echo "${fine_codes[*]}")" --table-out "$name.table" --figures "$3" > "$name.figures" \
    2> "$name.progress" || { cat "$name.progress" >&2; exit 1; }
}

printf 'osdi %s\nset num_threads=1\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > .spiceinit

# band table at the corner
# The lowest and highest codes run over every band, and the highest code's windows follow the
# periods of the lowest. The middle code runs only in the band whose end codes centre nearest
# 4 GHz and the bands beside it, one either side, or two at ff where the far deck can lock two
# bands away and its band is held in this table. vco_bands fails if those middle codes do not
# bracket 4 GHz.
low=${fine_codes[0]} mid=${fine_codes[1]} high=${fine_codes[2]}
middle_reach=1
[ "$process" = ff ] && [ "$temp" = -40 -o "$temp" = 125 ] && middle_reach=2
echo "vco: stepping 32 bands at fine codes $low and $high" >&2
rm -f bands.codes_run
run_code bands "$SIGNOFF_HEADER" "$vdd" "$low" 0 31
run_code bands "$SIGNOFF_HEADER" "$vdd" "$high" 0 31 "bands.f$low.periods"
table bands "$vdd" no
middle=$(bash "$root/bench/vco/middle_bands.sh" bands.table "$middle_reach") || exit 1
read -r middle_first middle_last <<< "$middle"
# The run starts one band lower and drops that step, because the first step of a run still holds
# up to 0.15% of the ring's start-up, enough to change which of two bands lies nearer 4 GHz.
lead_band=$((middle_first > 0 ? middle_first - 1 : 0))
echo "vco: stepping bands $lead_band to $middle_last at fine code $mid, measuring from band $middle_first" >&2
run_code bands "$SIGNOFF_HEADER" "$vdd" "$mid" "$lead_band" "$middle_last" "bands.f$low.periods"
if [ "$lead_band" != "$middle_first" ]; then
  awk -v b="$lead_band" '$3 != b' "bands.f$mid.steps" > "bands.f$mid.kept" && mv "bands.f$mid.kept" "bands.f$mid.steps"
fi
deck_cpu bands
table bands "$vdd" yes
cat bands.progress >&2
cat bands.figures
band=$(awk '$1 == "nearest_band" { print $3 }' bands.figures)
[ -n "$band" ] || { echo "vco: no nearest band" >&2; exit 1; }

# drift after lock
# Lock is taken at this corner's temperature and held at the other extreme, at this corner's supply
# and at the other end of the supply range. The decks away from the corner are written here, from
# signoff's header with .temp and vdd changed. ss has a corner at each extreme, so each of them
# covers lock at its own temperature, while ff_cold also covers lock at 125 C.
case $temp in
  -40) other_temp=125 ;;
  125) other_temp=-40 ;;
  *) other_temp= ;;
esac
cpu_total=$(cat bands.cpu)
if [ -n "$other_temp" ]; then
  other_vdd=$(awk -v v="$vdd" 'BEGIN { printf "%.3f", v < 0.7 ? 0.735 : 0.665 }')
  window=$([ "$process" = ff ] && echo 2 || echo 0)
  echo "vco: drift decks of this script at $other_temp C and at $other_vdd V" >&2
  header_at far.header "$other_temp" "$vdd"
  header_at supply.header "$temp" "$other_vdd"
  header_at supply_far.header "$other_temp" "$other_vdd"

  # band windows, five bands where the band is chosen there
  around() { local b=$1 w=$2; echo $((b - w < 0 ? 0 : b - w)) $((b + w > 31 ? 31 : b + w)); }
  # Each deck reads the fine range of the band that another deck locks in, and chooses a band
  # from its middle codes where it is itself the lock. At ss the far and supply_far decks hold
  # one band and the supply deck only chooses one, while at ff every deck also locks.
  if [ "$window" = 0 ]; then
    run_deck far far.header "$vdd" $(around "$band" "$window")
  else
    run_deck far far.header "$vdd" $(around "$band" "$window") "$band" "$band"
  fi
  # The supply deck's five bands lie on the side that the other supply moves the ring to,
  # because at ff_cold the band that lands on 4 GHz at 0.665 V is three bands above the corner's.
  if awk -v a="$other_vdd" -v b="$vdd" 'BEGIN { exit !(a < b) }'; then
    supply_first=$band
    supply_last=$((band + 4 > 31 ? 31 : band + 4))
  else
    supply_first=$((band - 4 < 0 ? 0 : band - 4))
    supply_last=$band
  fi
  if [ "$window" = 0 ]; then
    run_deck supply supply.header "$other_vdd" $supply_first $supply_last "" ""
  else
    run_deck supply supply.header "$other_vdd" $supply_first $supply_last
  fi
  table far "$vdd" $([ "$window" != 0 ] && echo nearest || echo no)
  table supply "$other_vdd" nearest
  supply_band=$(awk '$1 == "nearest_band" { print $3 }' supply.figures)
  [ -n "$supply_band" ] || { echo "vco: no nearest band at $other_vdd V" >&2; exit 1; }
  # The temperature and supply shifts add, so the last window is centred on the far band
  # moved by the supply's shift (at ff_cold, 125 C takes one band less and 0.665 V three more).
  far_band=$(awk '$1 == "nearest_band" { print $3 }' far.figures)
  [ -n "$far_band" ] || far_band=$band
  read -r supply_far_first supply_far_last < <(around $((far_band + supply_band - band)) "$window")
  if [ "$window" = 0 ]; then
    run_deck supply_far supply_far.header "$other_vdd" "$supply_far_first" "$supply_far_last"
  else
    run_deck supply_far supply_far.header "$other_vdd" "$supply_far_first" "$supply_far_last" "$supply_band" "$supply_band"
  fi
  table supply_far "$other_vdd" $([ "$window" != 0 ] && echo nearest || echo no)
  cat far.progress supply.progress supply_far.progress >&2

  cases="lock_${temp}C_${vdd}V=bands.table:far.table,lock_${temp}C_${other_vdd}V=supply.table:supply_far.table"
  if [ "$window" != 0 ]; then
    cases="$cases,lock_${other_temp}C_${vdd}V=far.table:bands.table,lock_${other_temp}C_${other_vdd}V=supply_far.table:supply.table"
  fi
  if [ "$window" != 0 ] && ! awk -v b="$far_band" -v c="$mid" 'NR > 1 && $1 == b && $2 == c { found = 1 } END { exit !found }' bands.table; then
    echo "vco: band $far_band chosen at $other_temp C is held at $temp C, but the band deck ran its middle code only in bands $middle_first to $middle_last" >&2
    exit 1
  fi
  "$meas/vco_drift" --target 4e9 --cases "$cases"
  cpu_total=$(cat bands.cpu far.cpu supply.cpu supply_far.cpu | awk '{ s += $1 } END { print s }')
fi
echo "vco_cpu_s = $cpu_total"
