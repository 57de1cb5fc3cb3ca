#!/bin/sh
set -f

# SETTINGS FROM THE SESSION TESTS
# FAKE_VALUES holds the name=value pairs that print shows, FAKE_MISSING the measures
# whose crossing is absent.
mode=${FAKE_MODE:-clean}
missing=" ${FAKE_MISSING:-} "
prompt=1

while IFS= read -r line; do
    printf 'ngspice %s -> %s\n' "$prompt" "$line"
    prompt=$((prompt + 1))

    case $line in
    'shell sh -c "echo '*' >&2"')
        text=${line#'shell sh -c "echo '}
        text=${text%' >&2"'}
        case $mode/$text in
        stale/GARACE_BEGIN*)
            echo 'Error: no such device or model name vlate' >&2
            ;;
        esac
        printf '%s\n' "$text" >&2
        ;;

    'source '*)
        case $mode in
        load_error) echo 'Error: could not find include file /nokit/models.lib' >&2 ;;
        load_missing) echo 'Could not find the library file sky130.lib.spice' >&2 ;;
        load_exit) exit 2 ;;
        esac
        echo 'Warning: Model parameter ld is out of range' >&2
        echo 'Checking parameters for BSIM 4.5 model sky130_fd_pr__nfet_01v8__model.0' >&2
        ;;

    'print '*)
        name=${line#print }
        case $missing in
        *" $name "*)
            echo "Warning from checkvalid: vector $name is not available or has zero length." >&2
            ;;
        *)
            for pair in ${FAKE_VALUES:-}; do
                case $pair in
                "$name="*)
                    value=${pair#*=}
                    if [ "$mode" = garbled ]; then value=1.2.3e; fi
                    printf '%s = %s\n' "$name" "$value"
                    if [ "$mode" = twice ]; then printf '%s = %s\n' "$name" "$value"; fi
                    ;;
                esac
            done
            if [ "$mode" = stray ]; then echo 'stray line'; fi
            ;;
        esac
        ;;

    'echo '*)
        printf '%s\n' "${line#echo }"
        ;;

    'alter @vbogus'*)
        echo 'Error: no such device or model name vbogus' >&2
        ;;

    'meas '*)
        set -- $line
        case $missing in
        *" $3 "*)
            echo " $line failed!"
            echo "Error: measure  $3  when(WHEN) : out of interval" >&2
            ;;
        *) echo "$3 = 1.0e-09" ;;
        esac
        ;;

    'tran '*)
        case $mode in
        abort | abort_at_4ps)
            if [ "$mode" = abort ] || [ "${line#tran 4.000000e-12 }" != "$line" ]; then
                echo 'doAnalyses: TRAN:  Timestep too small; time = 6.7935e-09, timestep = 2.5e-24: trouble with node "vsupply_vss#branch"' >&2
                echo 'tran simulation(s) aborted' >&2
            fi
            ;;
        exit_mid) exit 3 ;;
        hang) sleep 6 ;;
        warn)
            echo 'Warning: singular matrix:  check node out' >&2
            echo 'warning: breakpoint reached early' >&2
            ;;
        stale)
            echo 'GARACE_VALUES 0'
            echo 'tq = 9.9e-09'
            echo 'GARACE_END 0'
            echo 'GARACE_END 0' >&2
            ;;
        esac
        ;;

    quit)
        exit 0
        ;;
    esac
done
