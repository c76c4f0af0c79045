#!/usr/bin/env bash
# Installs or checks what `make` and `make test` use, before any long run: Python modules for $PYTHON (from
# Debian's packages when run as root with apt-get), the tools on PATH and the kit. Fails within seconds,
# naming what is missing. SETUP_MODULES and SETUP_TOOLS replace the lists; SETUP_NO_INSTALL=1 only checks.
set -u
PYTHON=${PYTHON:-/usr/bin/python3}
modules=${SETUP_MODULES:-numpy matplotlib pytest}
tools=${SETUP_TOOLS:-signoff ngspice iverilog vvp yosys}

missing_modules() {
  local m out=""
  for m in $modules; do
    "$PYTHON" -c "import $m" >/dev/null 2>&1 || out="$out $m"
  done
  echo $out
}

missing=$(missing_modules)
if [ -n "$missing" ] && [ "${SETUP_NO_INSTALL:-0}" != 1 ] && [ "$(id -u)" = 0 ] && command -v apt-get >/dev/null \
   && [ "$PYTHON" = /usr/bin/python3 ]; then
  echo "setup: installing python3-${missing// / python3-} from Debian's packages"
  export DEBIAN_FRONTEND=noninteractive
  pkgs=""
  for m in $missing; do pkgs="$pkgs python3-$m"; done
  apt-get update -qq && apt-get install -y -qq $pkgs >/dev/null
  missing=$(missing_modules)
fi
status=0
if [ -n "$missing" ]; then
  echo "setup: $PYTHON lacks the Python modules: $missing (Debian: apt-get install$(for m in $missing; do printf ' python3-%s' "$m"; done))" >&2
  status=1
fi

for t in $tools; do
  command -v "$t" >/dev/null || { echo "setup: $t is not on PATH" >&2; status=1; }
done
kit="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2"
[ -d "$kit" ] || { echo "setup: the kit ihp-sg13g2 is not at $kit (set PDK_ROOT)" >&2; status=1; }
[ $status = 0 ] && echo "setup: $PYTHON has $modules; $tools on PATH; the kit at $kit"
exit $status
